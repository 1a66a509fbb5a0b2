Design notes
============

Each failure met while building the blocks and closing the loop, with its cause and the fix. Runs are
named by the testbench and corner that showed them.

Ring oscillator (vco)
---------------------

Tuning too weak in the first ring
   The first ring had its starve devices at the rails and 18-fin switches, and tuned only 2.4 % of f for a
   10 % change of current, with the four ranges spanning only ×1.55 (vco testbench, tt). The switches could
   not pass the starve current while their input was mid-ramp, so their size set the speed. The switches
   are now 160-fin slvt devices and the starve devices 216 fins at half the current density.

Starve devices on the output side
   Moving the starve devices next to the outputs slowed the ring from 5.0 to 2.9 GHz and left the tuning
   at 5 %, because their large drains loaded the ring nodes. They went back to the rails.

Single NMOS transconductor dead at the bottom of the window
   At vctrl = 0.2 V a lone NMOS tuning device sits near threshold, and its slope fell to 0.45 of the
   mid-window value at ss. A complementary NMOS and PMOS pair into the master diode keeps the slope within
   about 20 % across the window.

Tuning resistor sets only part of gm_t
   Each 18 kΩ tuning resistor is about half of its side's degeneration, so gm_t is 48 µS against 111 µS
   for two ideal degenerated sides. The loop gain is therefore set from the measured Kvco in every loop run,
   never from the resistor alone.

Floating band capacitor channels
   The channel of every band capacitor floated while its bit was low. Band 33 ran at 5.011 GHz over
   cycles 10 to 50 and 5.022 GHz over cycles 130 to 170 while a channel drifted from 0.134 to 0.172 V, and
   band 0 drifted by 1.5 % (vco testbench, tt). The closed loop therefore ran faster than the short block
   runs that chose its presets. A PMOS keeper on every channel now holds it at vdd while the bit is low
   (4, 2 and then 1 fin, so the largest channel reaches 90 % of vdd in about 0.3 ns), and the same
   comparison agrees within 0.00015 % at bands 0, 33 and 63.

Reference branch noise in the jitter
   With the bias filter mended the ring's tuning and starve lines still gave 7.0 ps (model bench, tt),
   mostly the master diode and the fixed-current stack, whose noise every stage copies at 13.5 times. The
   branch now carries eight times its current with eight times the fins (the tuning pair too, with its
   resistors at an eighth), which brings that share to 2.0 ps and the total to 2.7 ps at tt. At the same
   band Kvco is unchanged. The ring's current with en low rises from 171 to 1367 µA because the branch
   keeps running. Gating the branch with en was tried in a copy and dropped, because the drain step of the
   large stacks kicked nbias through their gate-drain capacitance and the settled-frequency check then
   drifted by 0.9 to 1.4 %.

Time step of ring runs
   Ring runs with a 2 ps or 4 ps maximum step stopped with "timestep too small" as soon as the divide-by-2
   switched, with the trouble reported at a high-impedance gate node (the bias line, the enable inverter or
   vctrl). The same stall showed in the short detector and pump runs at 4 ps, at the first clock edge. The
   step never shrank during an edge, so a run relies on its maximum step alone. The cause was not found:
   relaxed tolerances, gear integration, KLU, a node shunt and turning off gate and GIDL leakage in a copy of
   the models all still stalled. The ring and pump block runs of the loop bench use a 1 ps maximum step. The
   whole closed loop runs at 4 ps. Holding the band capacitors' channels did not remove the stalls: ring
   runs still stop at the bias's enable inverter at 2 and 4 ps, with or without a shunt, and pump runs at
   2 ps move the charge by 11 % against 1 ps. The fallback that repeated a stalled loop at 2 ps and then
   1 ps never fired and would have run past the bench's time, so it was dropped and a stalled loop fails.
   The ring's block runs later took the loop's 4 ps with en raised at 1 ns, as told under "Preset off by
   the loop's time step at ff".

Ring operating point at ss -40 °C
   With band 0, range 11 and vctrl at vmid the ring's block run had no operating point at ss -40 °C, even
   with a shunt. The floating band channels were not the cause. With en high at the operating point the
   ring sits at its mid-rail balance and the divide-by-2 clocked at that level has no solution. The ring's
   block runs now start with en low and raise it at 20 ps (1 ns since they take the loop's 4 ps step),
   which converges with or without a shunt.

Bias
----

CTAT resistor across the diode
   A resistor across the beta-multiplier diode either removed the non-zero operating point (150 kΩ or
   less) or left the current PTAT (2.9 to 5.4 µA from -40 to 125 °C), because Vgs at 4 µA moves only
   -0.22 mV/K. A separate Vgs/R loop on a wide low-density device, summed with a PTAT copy, now holds the
   unit current within ±0.6 % over temperature at each process corner (bias testbench).

Enable clamps on the filtered outputs
   Clamps on nbias and pbias leaked through the 4 MΩ filter resistor and pulled the unit current 10.6 %
   low at tt 125 °C. They were removed; the outputs discharge through the filter when en is low.

Operating point at -40 °C with en low
   The bias operating point converges at -40 °C (SS and TT models) only with rshunt of 1e10 or lower.
   A node set only by leakage is the suspect and was not found. The testbench starts with uic.

Bias line noise in the jitter
   The first model bench at tt gave 14.6 ps of integrated jitter, 12.75 ps of it from nbias. The 4 MΩ
   resistor of the nbias filter put its own 4kTR (257 nV/√Hz) on the line below its 160 kHz corner, and
   the ring moves about 20 times more with nbias than with vctrl (64 GHz/V at tt). Above the corner the
   filtered noise goes as 1/(C√R), so the filter is now 8 MΩ and 5 pF (about 4 kHz), which leaves
   0.5 ps (model bench, tt). With the resistor made noiseless in a copy the bias share fell to 0.09 ps,
   so the resistor was the whole source.

Slow start of the larger filter capacitor
   One unit of current could not charge 5 pF inside the bypass, and whatever is left when the bypass
   opens decays over 40 µs. The nbias_raw diode and its feeds are now four units and the bypass lasts
   about 300 ns, so nbias settles within 1 % in 156 ns at tt, 227 ns at ss and 104 ns at ff (bias start-up
   run of the model bench). In a trial where the vmid follower's tail still hung on nbias_raw, charging
   the filter through it slowed the precharge to 259 ns, so the tail now has a unit diode of its own.

vmid driver settling and offset (open)
   The vmid follower settles in 304 ns at ss -40 °C against 200 ns, and sits 4.5 mV above vdd/2 at ff
   125 °C against 2 mV, from the follower's systematic offset and finite gain. Both stay open.

Loop filter (lpf)
-----------------

Hold switch leakage
   An nmos_lvt hold switch leaks 4.3 nA per fin at 125 °C, so the switch is rvt. Its own DC leakage is
   still 3.4 nA for 16 fins at 20 mV, although C1 settles back within the 0.9 nA budget over 20 µs because
   the bottom plate returns toward 0 V.

Pump leakage on vctrl in standby
   A 20 nA pull-down on vctrl for 20 µs at ff 125 °C drags C1's floating bottom plate to -43 mV, the hold
   switch conducts backwards, and C1 loses 49.5 mV (filter testbench). The pump measures 10 to 12 nA with
   en low at ff 125 °C. This is open: see the design review, second review, case 16.

Detector (pfd)
--------------

Flags at 50 ps
   With a latch writable for the whole window and an ideal-capacitor delay, early and late flagged at
   50 ps at tt and only beyond 160 ps at ss 125 °C. A short write window opening about 70 ps after the
   edge, loaded with MOS gate capacitance, now flags from 80 to 100 ps at tt, ss -40 °C and ff 125 °C,
   100 to 120 ps at ss 125 °C and 60 to 80 ps at ff -40 °C (detector testbench, 20 ps sweep steps, run
   before the last resize of the reset NAND and not repeated).

Window latch never flipped
   The output port loaded the latch node directly and the window was too short, so the node peaked at
   0.19 to 0.35 V. A separate output inverter, lvt pull-downs and a longer window fixed it.

Reset pulse width
   A NAND with three inverters gave a 53 ps reset pulse at tt. A NAND with one inverter gives 26 to 45 ps
   over the corners, so the reset chain is about 17 ps instead of 30 ps. No dead zone shows at 50 ps and
   150 ps offsets.

Charge pump (cp)
----------------

Separate replica amplifier
   One unit stack has about 18 % current sigma with 15 mV per device, so a separate replica branch could
   not reach 15 % sigma at code 8 without about 30 more devices. The source array is instead balanced to
   the matched sink array by the amplifier that holds the dump node at vctrl, which cancels random up and
   down mismatch while both currents flow.

Lone pulses larger than nominal
   The balancing loop also trims the source during a lone pulse, so a 500 ps up pulse gave 41 µA against
   31 µA down with a 0.5 pF dump. A 2 pF dump brings it to 6.5 % at tt code 8. Aligned pulses at lock are
   unaffected; acquisition is. The held-up pump current in the loop bench is therefore not used, and Icp
   is taken from the sink.

Pump leakage with en low (open)
   With en low at ff 125 °C the pump leaks 10 to 12 nA into vctrl through its off steering switches while
   the dump node floats.

Dividers and buffer
-------------------

Counter operating point at ss -40 °C
   With the Johnson counter in the deck, the operating point at ss -39 °C and below gave NaN ("trouble with
   node rstnb"), and only a shunt of 1e10 Ω or lower on every node cleared it. The loop deck carries
   rshunt = 1e10, which puts at most 70 pA on a node against microamperes of pump current. Shunts of 1e11
   and 1e12, a smaller gmin, more gmin and source steps and a nodeset on the reset nodes all still fail.
   The shunt drains about 100 pA from nbias through its 8 MΩ filter resistor, 0.8 mV, which slows the ring
   by about 0.6 % at tt and 1 % at ss. The ring and pump block runs that set the loop's presets carry the
   same shunt, because with the shunt in the loop deck alone the preset missed by 0.62 % (loop bench, tt).

Counter restart phase
   The counter first restarted from the all-zero count, so fb rose on the second clock after release and
   every later edge sat 2.4 ring periods after the reference edge that released it. The first closed loop
   at tt then started 480 ps late and spent its first cycles pulling the phase in. The stages invert, and
   the reset state is now the count just before an fb rising edge: fb rises on the first clock, while the
   detector is still held, and the next edge comes a whole count later, within one ring period of the next
   reference edge (83 ps in the loop bench at tt). The period is still exactly 2m ring periods for every m
   (divider testbench, tt).

Buffer duty settling
   The first duty figure (47.4 %) was taken while the coupling node was still settling with its 2.2 ns time
   constant from an operating point with the input at vdd. The testbench now measures after 12 ns.

Buffer chain skew
   Uneven rise and fall delays of the chain into 10 fF gave 48.4 % duty at tt. Wider PMOS in the second and
   fourth stages give 50.5 %.

Closed loop
-----------

The loop was first closed with the ring and both dividers behavioural (`bench/behavioural.sp`, fitted to the
ring's block runs), with the bias, detector, pump, filter and buffer already in transistors because they were
ready first. The ring and the two dividers were then swapped in together, not one at a time.

Logic delay of 1 ns
   In the first behavioural loop the feedback was 1 ns late at the first compare, because d_cosim defaults
   to a 1 ns output delay. The model line now sets 5 ps.

Preset frequency off in the loop
   The ring ran about 0.3 % faster in the loop than in its block run at the same vctrl, so the loop started
   with a frequency error and settled slowly. The pump also loads the filtered bias line, whose 4 MΩ filter
   resistor turns gate leakage into a shift of nbias. The block run now carries the idle pump on nbias.

Pump start after the preset
   In the first 3 to 5 cycles after cp_en rises vctrl falls by about 1 mV although fb is late, and the
   start error grows from 79 to 82 ps before the pump pulls it in (loop bench, tt). After that the
   transistor loop settles faster than the model, which fits the larger lone-pulse current of the
   balancing pump. The model was not tuned to it. The cause was the pump's own start, mended as told
   under "Model against transistors at ff".

Model against transistors at ff
   Attempt 1, the first clean-clone sign-off run: the model, started from the measured start error and the
   preset frequency error, settles to 5 ps of its settled mean in 59 ns at ff, and the transistor loop in
   133 ns (settle_error_pct 55.5 against 50; 15.5 at tt and 7.2 at ss). The peaks are 83 and 112 ps. The
   transistor error first grows by about 30 ps after the pump starts, as at tt but more, and the preset
   missed by 0.154 % at ff against 0.076 % at ss. The model has neither the pump's start nor the lone-pulse
   current of the balancing pump. Not mended yet.

   Attempt 2, read from the ff run of that sign-off run (loop.txt, vctrl sampled at each reference edge):
   after cp_en rises, the first two compared edges step vctrl down by 0.38 and 0.47 mV although fb is 83
   and 89 ps late, and only the third and fourth step it up (1.3 and 5.0 mV). The pump's source array is
   still off at the first edges: cp_en starts the reference, the sink and the balancing amplifier on the
   same falling edge that releases the detector, so the lone up pulses carry almost no current while the
   sink still draws during the reset overlap. The mend is in the design, not the model: the pump's
   reference and balancing amplifier must run before the detector is released. Not built yet.

   Attempt 3, mended: cp_en now biases the pump whenever the search or the loop runs, and pfd_rst alone
   holds the detector. Every start (after a search, manual, or a wake) runs the ring 8 cycles with the pump
   biased before the divider's release. The pump start bench (bench/pump_start_tb.sp, code 8, range 01,
   fb 85 ps late, vctrl at vdd/2) gives the charge of the first compared edge against the settled 12th:
   0.10 against 4.24 fC at ff and 10.5 against 2.40 fC at ss when the pfd is released one cycle after the
   bias (the dump node starts near vdd at ff and near 0 V at ss), and 4.18 against 4.24 fC and 2.37
   against 2.40 fC after 8 cycles. The loop bench at ff (signoff sim, run folder of this change) now
   settles in 135.6 ns on transistors and 127.5 ns on the model: settle_error_pct 5.95 and peak_error_pct
   9.07, from a start error of 123.9 ps.

Preset off by the loop's time step at ff
   Attempt 1 is told under "Preset frequency off in the loop": with the idle pump on nbias in the ring's
   block runs the preset missed the settled frequency by 0.027 % at tt, 0.076 % at ss and 0.154 % at ff.

   Attempt 2, analysis. The ring's block runs counted at a 1 ps maximum step and the loop runs at 4 ps. The
   ring alone at ff (range 00, band 22, vctrl 0.375809 V, 100 cycles from 4 to 24 ns, idle pump on nbias)
   runs a period of 200.0038 ps at 1 ps and 199.9940 ps at 0.5 ps, 0.005 % apart. The same block run with
   250 MHz pump pulses (52 ps down, 40 ps up) gives the same edges to 1 fs, and with pll.sp's wire loads on
   osc, oscb, half, halfb, nbias and vctrl it runs 4.99988 GHz against 4.99986 GHz, so neither the pump's
   kicks on nbias nor the wires explain the miss. The loop deck itself, run at ff up to the divider's
   release with C1 at the block preset (0.375847 V) and the ring counted over rises 20 to 120 inside the
   start, runs 4.99264 GHz at 4 ps, 4.99489 GHz at 3 ps and 4.99748 GHz at 1 ps, and stalls at 2 ps. At 4
   ps a tighter trtol changes nothing, because the step never shrinks on an edge. A 1 ps block run over the
   same rises at that vctrl gives 5.00005 GHz, with nbias within 0.01 mV and vctrl within 0.1 mV of the
   loop deck's. So the 4 ps step runs the ring about 0.1 % slow. The other 0.05 % shows at 1 ps too; the
   likely cause, not run apart, is the divide-by-2, held in reset during the start and running in the
   block runs, so that it loads the ring differently. A
   preset taken from that run of the loop deck was tried and dropped: it would set the loop's start from
   the loop itself, which then checks nothing of the block runs, and its ring is loaded as it never is once
   the divider runs.

   Attempt 3, mended: the ring's block runs take the loop's 4 ps step, so that the preset and the loop
   share one discretisation, and carry pll.sp's wire loads on the nodes they share with it. At 4 ps with
   en at 20 ps the run of range 00, band 16 at ff stopped with "timestep too small" at 0.32 ns. The ring
   now starts at 1 ns, which was found by trial and not explained, and every run of the search, the tuning and the preset at tt, ss and ff completed (block runs alone, run folder of
   this change). At ff the ring at vmid in band 22 runs 4.96380 GHz at 4 ps and the preset is 0.37717 V.
   The pump's offset runs keep 1 ps, for the reasons under "Time step of ring runs". The loop bench
   at ff (signoff sim, run folder of this change) then settles at 0.37794 V against the preset 0.37717 V,
   0.056 % at 3.67 GHz/V, with settle_error_pct 6.15 and peak_error_pct 12.26. At tt it
   settles at 0.33221 V against 0.33406 V, 0.0945 % at 2.56 GHz/V, and at ss at 0.31620 V against
   0.31774 V, 0.0666 % at 2.16 GHz/V (the same bench at each corner, one at a time). At tt and ss the loop's
   ring now runs faster than its block run and at ff slower; that remainder was not traced, and at tt it
   leaves 0.005 % of margin.

Loop not settled at ss in 160 cycles
   The clean-clone sign-off run of the change above locked at tt and ff but not at ss: the start error was
   264 ps (95 ps before), and after 160 cycles the two 20-cycle means were -13.27 and -12.04 ps, 1.23 ps
   apart against the criterion's 1 ps, with the 10-cycle means still closing by a factor of about 0.72
   every 10 cycles. The start error is the divider's latency plus the ring's phase when the divider is
   released, so a change of preset can move it anywhere within about one ring period (79 to 264 ps in the
   runs so far). The loop now runs 200 cycles. The same
   start at ss (signoff sim, run folder of this change) then meets the criterion first at compared edge
   153 of 186, with the two last means -11.42 and -11.07 ps, for 1404 s of loop CPU against 1156 s.

Half-written start-up file
   The first clean-clone sign-off run lost the tt loop bench on one pump seed run, whose ngspice had no
   device models. Runs in one folder share its .spiceinit, and every run rewrote it in place, so a run
   that started while another thread had just truncated the file read no osdi line. The file is now
   written whole through a rename, and only when its text changes.

Pump current from a held up level
   The first loop bench took Icp as the mean of a held up and a held down current, got 83 µA at code 8 and
   chose code 3, which left the loop gain at a third of the plan. Icp is now taken from the sink.

Phase-domain model
------------------

Bias start-up run stalled at the enable edge
   The model bench's bias start-up transient stopped with "timestep too small" at the enable edge, at
   25 °C or 125 °C depending on the step and the method. It now starts with en already high and every
   other node at 0 V, integrated with gear.

Noise analysis with no AC input
   ngspice's .noise gives no output at all when its input source has no ac value. Every noise deck of the
   model bench sets one.

Calibration
-----------

Count hand-over inside the settling wait
   The first statement of the search sequence let each count cross from the fb_clk domain during the next
   step's 8 settling cycles. That can't be done, because the next code depends on the count. Each step
   now gives the hand-over a fixed slot of 8 cycles, so a search takes 624 reference cycles (544 when it
   ends at band 63) whatever the feedback phase, and the model's sequence counts the same cycles.

Lock one cycle late on a restart
   Lock used to fall one cycle after the pump stopped on a restart. A restart now acts on the write's own
   edge, so lock and the pump stop together.

Co-simulation build
-------------------

Library without a name
   vlnggen only takes the base name from a .v file, so with .sv sources the library had an empty name. The
   wrapper is rtl/pll_ctrl_cosim.v and is passed first. ngspice also parsed the Verilator options itself
   until they followed `--`, and vlnggen exits 0 when Verilator fails, so the build checks that the library
   exists.

Seeds in a deck
   A `.option seed=N` in a deck does not change the draw when the corner header, placed first, sets its own
   seed. Mismatch loops must set the seed where the header does.
