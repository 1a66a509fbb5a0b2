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

Step control off under the default chgtol
   Ring, pump and loop runs stopped with "timestep too small" at 2, 4 or 5 ps depending on corner and case,
   each time reported at a bias node (en_b, delayed_b, bypass, nbias) or at vctrl. ngspice compares each
   charge's truncation error with reltol times the larger of the charge and chgtol, over the step. The
   default chgtol of 1e-14 C makes that about 2.5 µA at 4 ps, far above the kit's device charge currents, so
   no step was ever cut: the ring's block run at tt and 4 ps took 1566 points and rejected none. At the
   stall Newton's iteration fails at the full step and at every cut down to 5e-24 s, with Sparse 1.3 as with
   KLU. The node named is only the first in ngspice's list that fails the 1 µV test: with the bias replaced
   by sources, the 5 ps ring run at ff with R and C +20 % stalls at the same 1.9075 ns, reported at nbias.
   Attempt 1: vntol=1e-5, reltol=1e-4, xmu=0.45, gear, itl4=1000, gmin and pivrel each still stalled at 4 or
   5 ps, and chgtol=1e-15 leaves the estimate idle. Attempt 2: chgtol=1e-18 runs every ring and pump offset
   case at 1 to 5 ps at tt and at ff with R and C +20 %, with the ring within 0.04 % of 1 ps at 4 ps against
   0.13 % before, but the loop's median step falls to about 1.1 ps and the 20-cycle loop at tt costs 951 s
   against 147 s. Attempt 3: trtol=1 costs the loop nothing (150 s) and runs the ring at ff with R and C +20
   % (range 10, band 31) at 4 ps, but it is no cure. After the ring's standby cut the sign-off run with it
   stopped in the ff ring run of range 00, band 32 at 1.20 ns (which runs with the default setting), and the
   model bench at ff with R and C +20 % in the ring run of range 10, band 24 at 2.02 ns. The loop deck at ss
   stopped at 4.03 ns with the default setting and with trtol=1 alike, where the logic's outputs take their
   reset levels. chgtol=1e-16 runs the ss loop deck (to 60 ns) and the ff ring run of range 00, band 32
   (12.9 s against 9.3 s) and every ring case of make timestep at 2 to 5 ps, but in the sign-off run with it
   every corner's 170-cycle loop had used 82 minutes of CPU without finishing, against the bench's
   110-minute limit, and the model bench at ff with R and C +20 % still stopped in the ring run of range 10,
   band 31 at 0.3175 V (1.78 ns). The benches therefore keep the default chgtol and its stalls. Why Newton
   finds no solution at any step once such a point is reached was not traced.
   Attempt 4 took counts instead of single decks, since a stall is a draw that any change of the circuit
   moves. The ring's block run at tt with the bias replaced by sources, at a 5 ps step and 21 values of
   vctrl from 0.30 to 0.40 V, stalled in 20 of the 21 runs, each time in the step after the ring's output
   driver (oscb) had risen by 0.1 to 0.4 V within one step. trtol=1, gear, itl4=100, abstol, vntol, reltol
   at 1e-4 or 3e-3, gmin at 1e-10 or 1e-15 and the sparse solver left 16 to 21 of 21 stalled. chgtol=1e-16
   left 4, and a 4 ps or 3 ps step none. The output buffer's 20 fF coupling capacitor is what the ring run
   stalls on: replaced by 10 ohm, or moved to ground on both sides, it left none, and at 5 fF it left 9.
   The buffer alone, driven through two inverters by a pulse with 8 ps edges, never stalled. ngspice's
   source suggests why no shorter step recovers. After Newton's iteration fails, the step is cut by 8 and
   the iteration starts again from the failed iterate, and OSDI devices are evaluated at that vector, while
   the built-in models start a step from a prediction out of their own history. Once the first try at a
   step diverges, every shorter try starts from the same diverged voltages. This matches every count
   above, in which only a setting that avoids the first failure helped, but it was read in the source and
   not confirmed inside ngspice.

Ring operating point at ss -40 °C
   With band 0, range 11 and vctrl at vmid the ring's block run had no operating point at ss -40 °C, even
   with a shunt. The floating band channels were not the cause. With en high at the operating point the
   ring sits at its mid-rail balance and the divide-by-2 clocked at that level has no solution. The ring's
   block runs now start with en low and raise it at 20 ps (1 ns since they take the loop's 4 ps step),
   which converges with or without a shunt.

Standby current of the ring
   With en low only the first stage stopped, and the ring drew 1367 µA at tt (vco testbench), because the
   reference branch, the vn mirror and the tuning transconductor kept running. en now parks vp at vdd, which
   also turns off the vn mirror, the tuning pmos and every starve pmos, parks vn at vss, and opens a switch
   between vp and the stacks that also carries the tuning nmos. The top and bottom nodes of every stage are
   parked at the rails, so ring1 and ring3 stay high and ring2 low through devices that are on. The ring
   draws 3.4 µA stopped (vco testbench, tt). The stacks' current follows their drain voltage, so the switch
   is wide: at 128, 512 and 1024 slvt fins it slowed the ring by 0.88, 0.23 and 0.12 % at band 33 (ring with
   nbias held by a source, tt). At 1024 fins the ring runs 0.07 to 0.12 % slower at bands 0, 33 and 63, Kvco
   moves by 0.08 %, and the ring starts 41 ps later after en rises, because vp comes down from vdd.

Wake kick on nbias
   With the real bias, the idle pump and the loop's wire loads (range 01, band 33, tt, en rising from the
   operating point), the cut at the stacks' drains kicked nbias up by 0.41 mV, and the 40 µs filter held
   it. The ring ran about 0.5 % fast from the first cycles on, while cycles 10 to 50 and 130 to 170 still
   agreed within 0.0004 %, so the check between those windows can't see this kind of offset. The stacks'
   gates hold more charge with their channel at vss than in saturation and give the difference to nbias when
   their drains rise, 0.33 to 0.66 mV over ranges 00 to 11. A gate capacitor on nbias for each stack (137,
   46 and 96 fins) now takes the same charge back, because its channel falls to vss on the same wake
   whenever its stack is in use. The kick is now 0.4, 0.2, -0.5 and -8.7 µV at ranges 00 to 11.
   Measured again with the ring wake testbench (tt, band 33, 2 ps, mean nbias over rises 50 to 80 against
   standby), the kick is -0.1, 0.6, -0.2 and -11 µV at ranges 00 to 11, and the circuits of the first cut
   give the same figures to 0.1 µV there. Rises 6 to 16 after en agree with rises 50 to 80 within 0.0003 %.

Gate leakage between standby and running
   With the capacitors' channels at vdd in standby, their gate leakage through the 8 MΩ filter resistor held
   nbias 41 to 92 µV higher in standby than when running at tt, and 106 to 276 µV higher at ff 125 °C, which
   a wake from a long standby carries into the frequency. The stacks alone leak the other way (83 µV at
   tt). The channels now stand at 9/14 of vdd in standby, set by a 700 kΩ divider, where the capacitors'
   leakage changes by about as much as the stacks' own. A wake from a long standby then runs within 0.023 %
   of the running ring at tt, 0.052 % at ss and 0.037 % at ff, and a wake after 300 ns within 0.005 % (ring
   wake testbench, bands 0, 33 and 63).

Ring runs at ff -40 °C stall at every code
   The osc bench at ff -40 °C lost all 24 of its ring runs with "timestep too small" between 1.05 and
   2.08 ns, just after en rises, 21 of them at xbias.en_b (ring block runs at 4 ps, commit 54f48ca). The
   same runs with wire_scale = 2 all completed, with the lowest band at 2.433 GHz. In the full sweeps at 4
   ps, 5 of 548 runs stalled at tt and 42 of 549 at ff 125 °C, all within 0.5 ns of en.

Band overlap at the fastest codes of range 11
   With the block runs at 2 ps the osc bench gave a least overlap of 10.5 % at ss -40 °C and 3.8 % at ss
   125 °C, against 20 %, both between bands 1 and 2 of range 11 near 15 GHz. The ring's period grows
   linearly with the band code from an intercept worth about 24.6 code steps (range 11 in the oscillator
   sweep at tt), so one step moved f by 3.8 % at the lowest codes. The tuning current is the same in every
   range, so its share of f falls from 22 % at range 00 to about 4 % at range 11 at ss 125 °C. A gate
   capacitor of eight code steps (368 fins) now loads every ring node. It brings the step at those bands to
   2.75 % at ss 125 °C and leaves the tuning's share as it was, because f still follows the range current
   over the total load. The least overlap is now 36.8 % at ss 125 °C and 46.2 % at ss -40 °C (36 and 44 %
   expected), and 71 to 112 % at tt and ff, with range 11 still the least everywhere (osc bench, commit
   9503335). Range 11, band 0 now runs at 10.9 to 14.2 GHz at vmid and range 00, band 63 at 2.07 to 2.30
   GHz. At a given range and frequency the ring's load is what it was, so Kvco is too, and the band search
   lands about eight codes lower: range 01, band 24 at tt (2.51 GHz/V) and range 01, band 20 at ss (2.19
   GHz/V). We also weighed a tuning current that grows with the range current, which would raise Icp·Kvco
   at the upper ranges by up to 2.4 times, and a smaller bit 0, which widens the step from band 1 to band 2
   where bit 1 replaces bit 0.

Ring block runs at 2 ps
   Counted over 21 values of vctrl, the ring's block run of range 10, band 32 at vmid stalled in 21 of 21
   runs at ff -40 °C and 18 of 21 at tt -40 °C at 4 ps, in 9 at 3 ps and 6 with chgtol=1e-16, and in none
   at 2 ps. At 2 ps none of 84 runs stalled over that case, the tt -40 °C case, the ff case with R and C at
   +20 % (4 of 21 at 4 ps) and the tt case of range 01, band 32 at a 5 ps base (20 of 21). With ngdebug set,
   one stalled run showed NaN at xbias.en_b in the iterations of its operating point, before gmin stepping
   found one, and its transient stall printed nothing more, so NaN iterates in the transient are suspected
   and not shown. The block runs therefore take 2 ps, at 10 to 14 s of CPU a run against
   about 7 s. The loop, start and standby decks keep 4 ps for their CPU, so the ring in the loop runs about
   0.1 % slower than its preset and the pump pulls it in during the first cycles. This takes back the
   match of "Preset off by the loop's time step at ff", which the model comparison still covers because
   the model starts from the measured preset error.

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

vmid driver settling and offset
   The first follower settled in 276 ns at ss -40 °C and 0.665 V and sat 4.5 mV above vdd/2 at ff 125 °C
   and 0.735 V (bias testbench). At ss -40 °C its lvt input pair left the tail 44 mV, so the tail ran in
   triode and charged C1 with about 23 µA. At 125 °C ota_mirror sat about 75 mV above vmid, and the short
   devices turned that difference into offset. Every branch now stacks an slvt device on the drain side of
   an lvt one, which keeps the lvt device saturated. The output side is three times the reference side, so
   the mirror sources three tails into C1 while vmid is low. The tail went from 28 to 24 fins so that the
   bias draws no more than before at tt (71.9 against 72.7 µA). vmid now settles within 144 ns and sits
   within 1.05 mV of vdd/2 at tt, ss and ff, -40 and 125 °C, and 0.665 and 0.735 V (bias testbench). The
   unit current and nbias are unchanged to the fifth digit.

   The steps on the way were run on the follower alone with an ideal unit current, and each one missed.
   An slvt pair alone gave 202 ns at ss -40 °C and 228 ns at ss 125 °C, both at 0.665 V, and 4.9 mV at ff
   125 °C. With the 1:3 ratio settling came to 135 ns, but the offset grew to 7.7 mV because the lighter
   diode raised ota_mirror further. Stacked lvt loads brought it to 3.4 mV and a stacked slvt pair to 2.4
   mV. slvt over lvt in the mirror alone also gave 2.4 mV, and an ideal mirror in its place left 1.9 mV,
   which put the rest in the pair. Fewer mirror fins moved the offset at ff 125 °C from +2.5 mV (8 fins) to
   -1.2 mV (4 fins), which was too steep to centre over the corners.

Bias testbench stalls at the en edge
   With trap and the default step control the bias testbench stops with "timestep too small" 7 to 15 ps
   after en rises (node en_in). With the old follower it stopped at ss -40 °C and 0.665 V. With the new one
   it stops at ss 125 °C and 0.665 V and tt 125 °C and 0.735 V, and at 0.70 V at ss 125 °C and ff -40 and
   25 °C. gear, a slower en edge and en high from the start each stopped at some other corner, and itl4,
   gmin and rshunt did not help. chgtol=1e-16 ran every corner tried, and at ss -40 °C it gives the
   default's figures exactly. The figures of the stalled corners are from that setting.

Bias start-up time from the en edge
   The bias testbench took t_bias_ns from the first crossing of 3.6 µA anywhere in the run, counted from a
   fixed 20.02 ns, and printed junk (-45 ns, 7424 ns) where the current crossed before en rose or never
   reached the level. It now counts from en's own crossing of vdd/2 and looks for the rise only after it,
   to 90 % of the final unit current, because that current settles at 3.25 µA at ss -40 °C and 4.9 µA at
   ff. A stalled run stops before the timing meas, which had read its few points as a figure. It gives
   140.8 ns at tt and 210.4 ns at ss -40 °C (bias testbench, 10 ps step, commit c878429).

Bias testbench ran twice
   In batch mode the testbench ran its transient once from the control block and again after it. The
   control block now ends with quit, so a run takes about 85 s of CPU instead of 152 s at tt.

vmid follower in standby (out with the standby cut)
   The follower's 55 µA tail ran whenever the bias did, although only the closed clamp needs it. In the cut
   its tail runs only while clamp and the bias's en are both high, and while it is off the divider holds vmid
   through a pass gate. Its tail, reference-side midpoint and diode top are parked at vdd, the tail and
   diode stack midpoints and out_top at vss. Parked at vdd, out_top and fb_mid leaked the slvt devices
   beside vmid into it and held it 33 mV above vdd/2. Then vmid sat 0.73 mV above vdd/2, the bias drew 24.1
   µA with the follower off and 71.4 µA with it on, and C1 from 0 V came within 2 mV of vmid 101.6 ns after
   the clamp closed (vmid follower testbench, tt, commit f262be5).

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

Reset chain of three inverters
   The NAND and one inverter took 17.3 ps from the later of up and dn to rint at ss 125 °C, against the 30
   ps planned, and the pulse was 45.0 ps there. After rint the flip-flop still had to discharge ux, raise uy
   and pull up low, 27.7 ps at ss 125 °C, so any delay added to the chain went straight into the pulse.
   Attempt 1: a NAND and three inverters on the same flip-flops gave a 30.5 ps chain and a 58.3 ps pulse at
   ss 125 °C. Attempt 2: up and dn became NORs of the flip-flop and rint, so that rint ends the pulse in one
   stage while ux and uy follow. With a 3-fin last inverter the chain was 36.7 ps and the pulse 51.4 ps,
   because that inverter now drives the NORs as well and its edge was slow. Attempt 3, kept: the chain
   tapers from 1 to 2 to 6 fins and each NOR's reset device has 6 fins, which gives a 33.7 ps chain and a
   42.9 ps pulse at ss 125 °C (detector testbench). rint stays high for the chain's delay after up and dn
   fall, longer than ux and uy take to follow at every corner, so no output pulses twice.

   ==============  ============  ============  =========  =========
   Corner          Chain before  Pulse before  Chain now  Pulse now
   ==============  ============  ============  =========  =========
   tt, 25 °C       12.8 ps       33.4 ps       25.0 ps    31.7 ps
   tt, 125 °C      13.8 ps       36.1 ps       27.1 ps    34.5 ps
   ss, -40 °C      14.9 ps       38.4 ps       28.8 ps    36.6 ps
   ss, 125 °C      17.3 ps       45.0 ps       33.7 ps    42.9 ps
   ff, 125 °C      11.5 ps       29.9 ps       22.6 ps    28.7 ps
   ff, -40 °C      9.8 ps        25.8 ps       19.3 ps    24.5 ps
   ==============  ============  ============  =========  =========

   The chain reaches 30 ps only at ss. Logic delay spreads by 1.74 from ff -40 °C to ss 125 °C, and an
   ideal resistor into gate capacitance by 1.5 through res_scale, so a chain of 30 ps at ff -40 °C would
   run about 52 ps at ss 125 °C and the pulse would pass 50 ps. The pump bench shows no dead zone at tt,
   ss, ff and ss 125 °C. Between -2 and 2 ps the gain is within 2.7 % of Icp, and from -20 to 20 ps it
   stays between 0.93 and 1.14 of Icp.

One-edge runs of the pump bench
   The loop bench's offset deck runs 12.6 ns at a 1 ps step for 22 s of CPU at tt, so its 21 runs would take
   460 s against the 3 minutes of the bench. The first edge after the operating point carries the charge of
   the settled edges within 0.1 % (2.0833e-16 against 2.0840e-16 and 2.0850e-16 C at tt). The pump bench
   therefore runs that deck cut to one edge, at first 1.25 ns long (2.7 s) and now 0.8 ns (told under
   "Shorter one-edge runs"), and takes the mean current after the pulse for the rest of the cycle. Every
   draw gets an aligned run and one at the offset that its charge gives, and the lock point and the
   current's fundamental are interpolated between them. One full offset run at each corner checks the
   nominal against its settled cycles (-6.918 against -6.923 ps at tt).

Shorter one-edge runs
   The one-edge runs put the edge at 0.3 ns, took the pulse up to 0.45 ns after it and the leakage over
   the 0.5 ns after that. The pulse is over about 0.1 ns after the edge, and the mean current then comes
   back to the leakage level over about 0.3 ns (tt, seed 1: +1.7 nA in the 50 ps after the pulse, -0.28
   nA from 0.3 to 0.45 ns after the edge, -0.32 nA before it). Taken again from the CI
   runs' own waveforms with the pulse window cut to 0.3 ns and the leakage window to 0.3 ns, the figures
   moved by at most 0.004 dB of spur, 0.003 ps of offset and 0.01 µA of gain at tt, ss and ff (50 runs a
   corner, clean-clone CI run of commit 6fbf664, schematic). Before the edge nothing moves, so the edge now
   comes at 0.2 ns and a run stops at 0.8 ns. The pump bench at tt then gave the figures below (signoff sim,
   commit 8990671, schematic), against the CI run.

   ===========================  =========  =========
   Figure                       CI run     0.8 ns
   ===========================  =========  =========
   spur_dbc (seed 1)            -87.31     -87.31
   spur_dbc_nominal             -90.84     -90.85
   static_offset_ps (seed 10)   9.559      9.558
   offset_seed_shift_ps         3.227      3.225
   aligned_offset_ps_nominal    -6.230     -6.232
   settled_offset_ps_nominal    -6.234     -6.234
   gain_ua_m2_0, gain_ua_0_p2   31.039,    31.039,
                                31.196     31.195
   dead_zone_ps                 0.0        0.0
   edge_runs_cpu_s              170.2      109.4
   ===========================  =========  =========

   Every figure keeps within 0.01 dB, 0.01 ps, 0.01 µV of ripple and 0.01 µA of the CI run, the tolerance
   taken here, and the 50 edge runs cost 60.8 s less. The nine gain runs still span -20 to 20 ps, so a dead
   zone would show as before. ss and ff were not run again, and the bench's own check of the nominal
   one-edge offset against the settled cycles covers them in sign-off.

Ripple from the pump current
   vctrl is held by a source in the pump runs, so the ripple is the fundamental of the pump's current times
   the filter's impedance at 250 MHz from an AC run of the filter. A run of the nominal detector and pump
   at tt into the filter itself, with fb at the lock offset of -7.072 ps for 12 cycles, gives 4.965 µV at
   250 MHz over cycles 7 to 12, against 4.95 µV from the current.

meas integ on the offset runs (open)
   In the loop bench's offset deck `meas tran charge integ i(vout)` read 3.16429e-16 C at ss with the
   one-inverter reset and 3.16425e-16 C with the three-inverter reset, while a trapezoid over the same
   runs' points gives 3.1470e-16 and 3.2221e-16 C. With vctrl held by a source, the current through it
   rings from step to step under trap after each pulse (3.1 µA at tt), and a trapezoid over the run's own
   points cancels it, so the pump bench integrates the written current itself. The loop bench's static
   offsets still come from meas integ.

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

Pump leakage with en low
   With en low the pump leaked 15 to 20 nA into vctrl at 125 °C at code 8 (10 to 12 nA at code 15 at ff),
   against the 0.9 nA that C1 may lose in standby. The held detector leaves both dump switches on, so psum,
   dump and nsum formed one node that the off source array pulled to about 0.69 V, and both output switches
   leaked at Vgs = 0. In standby psum is now parked at vss and nsum at vdd, so each output switch has its
   source at vctrl and its gate reversed by vctrl or vdd - vctrl. A transmission gate that opens with en
   breaks the up dump leg, because the parks would otherwise short through the dump switches. The same
   gate, always on, sits in the up leg to vctrl to keep psum at one level in both legs. Without it the
   aligned offset at code 8 rose by 1.1 ps, and with 32 fins it rises by 0.3 ps (cp testbench, tt). Both
   gates have since moved to the down legs (see "Pump start at every wake"). The
   pump now leaks 26 to 76 pA at vctrl = 0.2 V, about -30 pA at vdd/2 and -0.18 to -0.30 nA at vdd - 0.2
   V (cp testbench at 125 °C, code 8, range 01, tt, ss and ff). The sink current at the logic's codes is
   unchanged.

Top current of the pump (open)
   Code 15 at range 11 gives 78.1 µA at tt against the 102 µA that N = 24 at the slowest band needs. The
   range-11 reference gives 1.60 times range 01 rather than 1.70, and the sink runs out of headroom at the
   top (nsum at 0.163 V). Wider code switches 0 to 2 and range switch 1 reach only 80.5 µA. Wider dn
   switches and code switches reach 92.1 µA, but move code 8 by about 2 % at every corner and double the
   detector's dn load, so they were not made.

   The cp top testbench holds code 15 at range 11 and samples the sink late in a lone 500 ps dn pulse.
   Before the third attempt it gave, at tt (schematic, the pump of commit 815062e), a range-11 reference
   of 1.66 times range 01 and a unit copy into the sink diode of 1.62 times, because the reference legs
   and the feed mirror lose drain voltage as the reference diode takes more current. At vdd/2 the 4-fin dn switch
   dropped 0.19 V and the group-3 switch 0.06 V, so nsum sat at 0.162 V and sk3 at 0.098 V, and the upper
   devices of the unit stacks ran in triode. At vctrl = 0.2 V and vdd - 0.2 V nsum sat at 0.103 and
   0.187 V.

   In the third attempt a second dn pair of 4 fins, from vctrl and from dump, lands straight on sk3. Local
   AND gates turn it on only with range1 and icp3 high, so code 8 at range 01 keeps exactly its old
   switches, and dn and dnb each drive 6 gate fins instead of 4. We first put the pair and a second
   group-3 switch on nsum, but that raised the aligned offset at code 8 by 0.11 ps at tt, because nsum sits
   about 28 mV lower during a dn pulse than between pulses and every fin on it moves charge. A trim leg of
   3 and 3 fins hangs off the range-0 leg through a range1 switch and adds current at range 11 only. The
   units at code 15 still run about 8 % under the sink diode with sk3 at 0.22 V, so the trim sets the
   unit copy at 1.87 times range 01 rather than 1.70. Every other code at range 11 gets the same factor,
   and code 8 at range 11 rises from 1.53 to 1.88 times code 8 at range 01.

   Code 15 at range 11 now gives 103.3 µA at tt with vctrl at vdd/2, so the attempt reaches 102 µA at tt,
   though only 91.6 µA at ss. Code 8 at range 01 stays within 0.05 % of its old current at tt, ss and ff.
   The other figures are not all kept. The new devices on sk3 raise the aligned offset at code 8 by 0.04
   to 0.06 ps at vdd/2 and by up to 0.15 ps at vctrl = 0.2 V, and the up/down mismatch by up to 0.04
   points. The new dn device on vctrl about doubles the standby leakage at vctrl = 0.2 V (76 to 143 pA at
   ff) and adds 1 to 14 pA at the other points, so the largest moves from -0.298 to -0.312 nA at ff. The
   up current at vdd - 0.2 V stays at 86 µA at tt because the source array runs out of headroom there,
   and the mismatch at that point grows from -8.4 to -20.9 %. The change is not in the design. It was
   made on a branch, because it reaches 102 µA at tt only,
   costs offset and leakage at code 8, turns on at range 10 too (not measured), and would have moved the
   circuits of this round's sign-off, wire-load and crossing runs. The branch's commits were lost with
   the session that made them and are not in the history, so the change stands only as described here.

   The table gives the cp testbench and the cp top testbench (bench/cp_top_tb.sp) on the schematic,
   before with the pump of the main line (unchanged since commit 815062e) and after with the branch's
   pump. Code 15 is at range 11, vctrl is at vdd/2
   unless a point is named, and the standby leakage is taken at 125 °C with code 8 at range 01.

   ==================================  =========  ========  =========  ========  =========  ========
   Figure                              tt before  tt after  ss before  ss after  ff before  ff after
   ==================================  =========  ========  =========  ========  =========  ========
   Unit copy, range 11 over 01         1.62       1.87      1.60       1.81      1.62       1.87
   nsum in the dn pulse (V)            0.162      0.225     0.135      0.191     0.191      0.254
   sk3 in the dn pulse (V)             0.098      0.218     0.074      0.183     0.123      0.248
   Code 15, dn at 0.2 V (µA)           58.2       86.5      51.7       78.7      62.2       91.3
   Code 15, dn (µA)                    77.9       103.3     65.5       91.6      88.1       113.4
   Code 15, dn at vdd - 0.2 V (µA)     83.0       106.1     69.2       93.8      94.9       117.5
   Code 15, up (µA)                    86.3       108.1     68.3       89.0      103.4      127.1
   Code 15, up at vdd - 0.2 V (µA)     76.4       86.0      65.0       75.5      87.9       96.9
   Code 8, range 11, dn (µA)           47.1       57.7      41.9       52.5      51.7       62.8
   Code 8, range 01, dn (µA)           30.770     30.768    28.720     28.718    33.515     33.523
   Code 8, range 01, up (µA)           32.854     32.855    29.827     29.827    36.921     36.935
   Code 8, mismatch (%)                6.551      6.560     3.779      3.786     9.670      9.685
   Code 8, offset at 0.2 V (ps)        8.39       8.50      4.97       5.05      17.46      17.61
   Code 8, offset (ps)                 7.675      7.719     3.315      3.367     13.430     13.489
   Code 8, offset at vdd - 0.2 V (ps)  6.06       6.04      2.79       2.81      15.81      15.79
   Standby at 0.2 V (pA)               48.7       93.7      26.3       53.5      75.9       143.2
   Standby at vdd/2 (pA)               -32.1      -33.9     -29.6      -30.8     -35.5      -38.4
   Standby at vdd - 0.2 V (pA)         -229.4     -237.4    -176.4     -181.3    -298.1     -312.0
   ==================================  =========  ========  =========  ========  =========  ========

Pump start at every wake
   With the pfd held the pump's current runs through the dump legs only, and the balancing amplifier
   brings dump to a resting level between a few millivolts below vctrl and 57 mV above it (the
   amplifier's systematic offset, largest at low codes). The first compared edge carries the settled pump's charge only
   if dump has got there. pll_ctrl biases the pump on the wake edge and releases the detector the start
   cycles and a half later, and the pump start bench (bench/pump_start.py, which runs
   bench/pump_start_tb.sp) biases it on a falling edge, so it gives the pump half a cycle less than a wake
   does. It holds vctrl with a source, sets fb 85 ps late, and prints dump against vctrl from the bias to
   the 12th compared edge and each cycle's charge into vctrl. Dump counts as settled when it moved by at
   most 0.5 mV over the cycle before the first compared edge, because near lock the source array follows
   dump by about 2 % of its current per 0.5 mV. The settled edge's own level is no reference, because the
   running pulses move dump by up to 1.3 mV.

   In standby dump rested with nsum, parked at vdd through the on dn dump switch, at 0.577 V at ss. On a
   wake the amplifier turns the source array off while dump is above vctrl, so dump fell on the sink
   alone, 18.6 mV a cycle at code 5 and range 00. At vctrl = 0.2 V it was still 57 mV high and falling by
   4.9 mV a cycle at the 12th compared edge, and the first compared edges pumped charge of the wrong sign.
   Half of the eight cases of the design review (codes 5 and 12, ranges 00 and 11, vctrl at 0.2 V and vdd -
   0.2 V) were not settled.

   The dump-leg break and its always-on twin now sit in the down legs instead of the up legs (Nbreak and
   Nmatch in the pump's netlist), so in standby dump rests with psum near vss (22 mV at ss) and on a wake
   rises on the source array, which the amplifier can drive to 15 times its own diode current. Dump
   crosses vctrl 6 to 28 ns after the bias, latest at vdd - 0.2 V with the larger sinks, where the source
   array has 0.2 V of headroom. The last millivolts still take several time constants of the balancing
   loop, because near lock the source array's current comes from the weak side of the amplifier's pairs,
   so dump settles with a time constant of Cdump × n kT/q over the sink current. At code 5 and range 00
   the run shows about 7 ns (each cycle's step 0.57 of the last). With the mend and 8 start cycles that case
   at 0.2 V was still rising by 1.27 mV a cycle at the first compared edge, whose charge was 3.9 % high
   (pump start bench, ss, circuit of commit 76a6178, schematic, 159 s of CPU), so the start is now 10
   cycles. Holding dump at vctrl in standby was not taken. Dump always has one
   parked leg on it (nsum before, psum now), and with both legs broken instead, one half of each
   32-fin break would sit at Vgs = 0 with vctrl across it. The 8- and 4-fin output switches leaked 15 to 20
   nA at Vgs = 0 at 125 °C (see "Pump leakage with en low"), so such a switch would leak tens of nA onto
   vctrl against C1's 0.9 nA (an estimate from that note, not run).

   The table gives dump - vctrl when the pump is biased and at the first compared edge, the step over the
   cycle before that edge, and the first and settled (12th) compared edges' charge. Before is the circuit
   of commit 9f98309 with 8 start cycles, after is commit 76a6178 with 10 (pump start bench, ss, schematic,
   one run a case of 153 to 189 s of CPU).

   ===================  ===========  ===========  ===========  ========  ==========  ==========  ==========
   Code, range, vctrl   Biased       First edge   Step         q1 / q12  Biased      First edge  Step
                        before (mV)  before (mV)  before (mV)  before    after (mV)  after (mV)  after (mV)
   ===================  ===========  ===========  ===========  ========  ==========  ==========  ==========
   5, 00, 0.2 V         377.3        219.92       -18.64       -0.107    -178.2      48.46       0.45
   5, 00, vdd - 0.2 V   112.3        38.15        -0.99        0.937     -443.2      36.46       0.44
   5, 11, 0.2 V         377.3        69.09        -15.68       0.673     -178.2      57.02       0.01
   5, 11, vdd - 0.2 V   112.3        44.27        -0.03        0.983     -443.2      44.65       0.03
   12, 00, 0.2 V        377.3        34.10        -22.57       0.520     -178.2      10.47       0.10
   12, 00, vdd - 0.2 V  112.3        3.56         -0.15        0.980     -443.2      3.70        0.13
   12, 11, 0.2 V        377.3        20.86        -0.20        0.987     -178.2      22.62       0.00
   12, 11, vdd - 0.2 V  112.3        -3.25        -0.03        0.987     -443.2      0.75        0.02
   ===================  ===========  ===========  ===========  ========  ==========  ==========  ==========

   ===================  ===============  ==============  ==============  ==============
   Code, range, vctrl   q12 before (fC)  q12 after (fC)  q1 / q12 after  q2 / q12 after
   ===================  ===============  ==============  ==============  ==============
   5, 00, 0.2 V         0.806            1.085           0.999           1.000
   5, 00, vdd - 0.2 V   1.134            1.140           0.998           0.999
   5, 11, 0.2 V         2.329            2.316           0.984           0.993
   5, 11, vdd - 0.2 V   2.481            2.484           0.984           0.994
   12, 00, 0.2 V        2.413            2.403           0.983           0.992
   12, 00, vdd - 0.2 V  2.428            2.440           0.985           0.994
   12, 11, 0.2 V        4.342            4.235           0.988           0.997
   12, 11, vdd - 0.2 V  4.843            4.944           0.988           0.996
   ===================  ===============  ==============  ==============  ==============

   Every case is now settled at the first compared edge. Where dump had come to rest, the first edge still
   carries 1.2 to 1.7 % less than the 12th, because the pulses themselves move dump, and the second edge is
   within 0.8 %. The before value of q12 at code 5, range 00 and 0.2 V is not a settled charge, since dump
   was still falling there.

   The cost is in the start and in the running pump. Every start and wake takes 2 cycles (8 ns) more, the
   loop bench runs 155 cycles for the same 139 compared edges, and pll_ctrl's start counter has 4 bits.
   Relock was not run again, and should grow by the same 8 ns against the 500 ns bound (244 ns at ss and
   125 °C in the clean-clone CI run of commit 6fbf664). The running pump's charge at 85 ps moves by -2.5 %
   at code 12, range 11 and 0.2 V, where the dn legs now carry the series gate, and by +2.1 % at vdd -
   0.2 V, where the up legs lost theirs. At code 8 and range 01 the pump bench
   (signoff sim, ss, commit 5abf4ac, schematic, 307 s of CPU) against the clean-clone CI run of
   commit 6fbf664 gives:

   ============================  ==============  ==============
   Figure (pump bench, ss)       Commit 6fbf664  Commit 5abf4ac
   ============================  ==============  ==============
   icp_ua                        24.350          24.305
   static_offset_ps_nominal      -6.825          -6.862
   static_offset_ps (worst)      9.885           9.805
   offset_seed_shift_ps          3.059           2.943
   gain_ua from -2 to 0 ps       24.307          24.506
   gain_ua from 0 to 2 ps        24.517          24.393
   spur_dbc_nominal              -94.51          -96.27
   spur_dbc (worst seed)         -90.80          -92.54
   ============================  ==============  ==============

   Every seed's offset moved by 0.15 ps or less and the spur fell by 1.7 dB, so the running pump is no
   worse at code 8.

   In standby the break now sits between dnoff, which follows nsum towards vdd, and dump, held low through
   psum's park, so its leakage runs between the two parks and not onto vctrl. vctrl still meets only the
   two reverse-biased output switches and the always-on gate. The standby bench (signoff sim, ss, commit
   5abf4ac, schematic, 516 s of CPU) against the clean-clone CI run of commit 6fbf664 gives:

   ===================================  ==============  ==============
   Figure (standby bench, ss)           Commit 6fbf664  Commit 5abf4ac
   ===================================  ==============  ==============
   power_uw                             15.0689         14.5614
   droop_c1_mv (125 °C)                 0.0214          0.0231
   droop_vctrl_floating_mv (125 °C)     0.2396          0.2451
   droop_vctrl_mv (125 °C, release)     0.0390          0.0345
   charge_lost_fc (125 °C, release)     0.446           0.467
   droop_dump_offset_mv (125 °C)        80.209          78.396
   pump_start_ns                        58.04           66.03
   ===================================  ==============  ==============

   The extra 0.021 fC over the 20 µs of the droop run is about 1 pA, against C1's 0.9 nA. The standby
   power no longer drifts down from window to window (14.5666 to 14.5596 µW against 15.63 to 14.80 µW),
   which was not traced. The droop run's own waveform (same run) shows the wake at code 8, range 01 and
   125 °C: dump stood 78.53 mV over vctrl before the sleep, rested at 33 mV in standby, crossed vctrl
   about 10 ns after the wake and stood 78.40 mV over it at the release, 0.13 mV from its level before
   the sleep.

   Not run: the pump start bench at tt and ff, the cp testbench's standby leakage at 125 °C, and the
   loop, model, loop-gain, logic and flow benches on the 10-cycle start (the logic bench's cocotb cases
   ran in the project's tests).

   With the junction terms and the mended ring merged in (commit 1dbda8f, schematic), the eight cases
   at ss and 10 cycles were run again, 188 to 192 s of CPU each. Every case settled: dump moved by 0.45
   and 0.44 mV over the last cycle at code 5 and range 00 (0.2 V and vdd - 0.2 V) and by 0.13 mV or less
   in the other six, and the first compared edge carried 0.981 to 0.997 of the settled edge's charge.
   The logic bench passed its 34 cases and its reset test on the 10-cycle start (signoff sim, same
   commit).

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

Buffer bench start with the narrow last PMOS
   With the planted fault's 4-fin PMOS in the last stage, the buffer bench stopped at tt -40 °C in the run
   of seed 10 with "timestep too small" at 1e-14 s. The initial solution in the log had every buffer node
   near 1e14 V, so dynamic gmin stepping had reported success on a diverged iterate, although with 3 or 5
   fins the same seed settles at xin = 0.337 V with out at vdd. With en high at time 0 the operating point
   must put the self-biased first stage on its own trip point and the second stage in its transition. The
   bench now starts with the buffer disabled, as pll_ctrl holds it until the ring runs, and raises en at
   100 ps through an inverter pair, and it skips 80 cycles since xin starts about 0.3 V from its level. The
   duties without the patch are unchanged within 0.01 %, and with it the lowest seed gives 37.69 % at tt
   -40 °C (buffer bench, commit 71ed20b).

Buffer bench on the ring's own waveform
   The buffer bench records the ring's oscb once at the loop bench's 5 GHz preset and plays it into 20
   buffer-only runs, one for each mismatch seed. That waveform has 46.5 to 47.7 % duty at vdd/2, and the
   buffer without mismatch brings it to 48.4 to 49.1 %, lower than the 50.5 % that the buffer testbench's
   inverter-driven input gave. The lowest seed gives 47.49 % at ss -40 °C, 0.49 % above duty_low, and the
   highest 50.53 % at ss 125 °C. outbuf.sp stays as it is, because both rows are met wherever the bench
   runs and any change to it reaches the ring's block runs, which carry the buffer on oscb.

Buffer settling in the bench
   Each buffer run starts on a rising crossing of the record. The duty then climbs by about 0.6 % with a
   time constant near 2.7 ns at ss -40 °C, about 13 ring cycles. The bench skips 60 cycles and takes two
   10-cycle windows, which agree within 0.005 % in every run so far, and it fails a step above 0.05 %.

Ring block runs stall at -40 °C at tt and ff
   At tt and at ff, both at -40 °C, the buffer bench stops in its first ring block run (range 10, band 32,
   vctrl at vmid) with "timestep too small", 0.27 ns and 0.11 ns after en starts to rise, so duty_low and
   duty_high have no figure there. The same runs complete at ss -40 °C and at 125 °C at every corner. With
   the planted narrow PMOS in the buffer's last stage, the ring run of range 00, band 16 stalls at ff
   125 °C instead, so even a block that only loads the ring moves the stall. Run alone, the ff case runs
   once both the output buffer and the divide-by-2 are taken off the ring, and the tt case once the buffer
   is taken off or its coupling capacitor replaced by 10 ohm. This is the stall of "Step control off under the default chgtol", and it
   was not retried at another step.

Closed loop
-----------

Static phase error with the wire loads doubled
   With every stated wire load doubled, the loop bench at tt settles 15.7 ps off instead of 10.5 ps, and the
   static phase error rises from 13.3 to 19.2 ps against its 25 ps limit (loop bench, tt, commit 8976015).
   The divider latency grows from 42.0 to 58.3 ps, the pump's nominal offset moves from -6.7 to -8.9 ps and
   its seed shift from 2.8 to 3.5 ps, and the pump's on-time at lock rises from 39.4 to 48.2 ps. At ff with
   the loads doubled the error reaches 22.45 ps, 2.55 ps inside the limit. No change is made before a
   layout gives real loads; if those come close to double, the detector's paths on ref and fb must be
   matched in their loads.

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

Start error not the specification's step
   The loop bench compared the model with the transistors from whatever phase error the start gave (79 to
   264 ps), and the model started from the transistors' own first error. The peak error was therefore the
   start error in both, and peak_error_pct only measured the settled offset over it. pll_ctrl raises osc_en
   on reference edge 6, releases the divider on edge 14 and the detector on the next falling edge, so edge
   15 is compared first. The divide-by-2 takes the first ring edge that crosses at least about 20 ps after
   its release starts, and fb rises 49 ps later at ss (42 ps at tt) while the detector is still held. The
   compared fb edge comes a whole count later, so the error is the ring's phase at the release plus a fixed
   offset. The bench now runs a start run of the core at the preset and stretches reference cycle 10 by the
   delay that leaves the right wait before a ring edge. At ss the start run predicted 264.8 ps unstretched
   (the loop had given 264.4 ps), and with a 164.8 ps stretch the loop started at 99.7 ps. At tt the figures
   were 241.5, 141.5 and 99.3 ps. The model is now compared on settling time and on the overshoot, the
   largest error of the opposite sign to the step from the settled mean, and a response with no overshoot
   fails.

Range step at the start kicks nbias
   The first start run held the logic's codes from time 0 and predicted 99.5 ps at ss where the loop started
   at 264.4 ps. Its ring ran a period of 200.059 ps against 199.870 ps in the loop at the same vctrl.
   d_cosim's outputs are all low at the loop's operating point and take their codes on the first reference
   edge. When range steps from 00 to 01 there, nbias jumps from 345.555 to 345.633 mV at ss, against 345.568
   mV with range 01 from the start, and the 8 MΩ filter holds that step for the whole run, so the ring runs
   0.095 % fast. This was the whole preset error at ss (0.066 %) before the ring's standby cut, and likely
   the remainder at tt. The start run now begins from the loop's state. In the chip every range step of the
   search lands on nbias in the same way while the ring runs. This is open.

Start run stalls with PWL controls
   With PWL sources on the controls, the start run stopped with "timestep too small" at 1.006 ns when the
   ring started at 1 ns, and at the release (56.008 ns) when the controls stepped at the loop's times. The
   controls now come from a d_source through the loop's own dac bridges at the loop's times, and every start
   run since has completed at 4 ps at tt and ss.

Loop bench wall time
   The 21 pump offset runs ran before the transient in the same process, and CI took 32.7 to 42.6 minutes.
   They share nothing with the transient, so they now run two at a time beside the start run and the
   transient, and a corner keeps at most three ngspice runs busy. After the 100 ps start the criterion first
   holds at compared edge 135 at ss, with the means 0.985 ps apart and still closing by about 0.15 ps every
   5 cycles. The loop therefore runs 170 cycles, the 149 that ss needs plus one 20-cycle window of margin.

Sign-off bound by CPU, not by the loop
   In the clean-clone sign-off run of commit 216a0e8 the spec group took 2477 s on 8 cores. Its bench runs
   used about 17,900 s of CPU, so the group was bound by CPU, and the loop at ss (1670 s from its block runs
   to the end of its transient) was not the whole story. The ring's block runs of the band search and the
   presets were made in every bench at a corner and temperature, 21 sets where 7 differ, and the model
   bench ran twice at ff, because the relock row asks for ff at 125 °C, which is ff's own temperature.
   run_deck now keys each run by a hash of the deck with its included files, d_source files and d_cosim
   library written in place, and keeps the log and written files of every finished run under
   build/spice_runs. Comment lines and subcircuits that no instance reaches are left out of the key,
   because signoff titles each header with its point and gives each bench only its own cells. In the model
   bench at ff, the point at 125 °C made every run (131.7 s of block runs, 279.1 s in the model's runs) and
   the ff point reused all of them (signoff sim, commit 4fdd5ef). The osc bench at doubled wires, where the
   sign-off reads only f_high_ghz, now runs only its two range ends (44.8 and 44.4 s of CPU at tt -40 and
   125 °C against 300 to 360 s), and OSC_FULL=1 restores its pairs for the wire-margin report.
   The store was taken out again. A bench's figures must come from its own runs and its CPU figure must be
   its cost, and with the store the pump and buffer benches' block runs and the model bench's 125 °C point
   at ff printed 0 s. Every bench now runs its own decks, and the CPU of the spec group rises by the runs
   that were shared.

Pump offset run fails at one preset
   In the loop bench at ss with the standby cut, the offset run of seed 2 failed its operating point at the
   preset 0.318358 V (reported at the bias's en_b), and the same deck converged at 9 other presets between
   0.3182 and 0.3184 V. With the circuits before the cut it failed at 0.318360 V (1 of 9). With the ring's
   fixed load, seed 7 failed at the preset 0.30355 V, and the model bench's on-time run failed the same way
   at the passive crossing ss with R and C at -20 % at -40 °C. In each case Newton's iteration from the
   initial guess diverged, and dynamic gmin stepping, true gmin stepping and source stepping all failed from
   its result. With noopiter, which starts with gmin stepping, seed 7 converges, and the nominal run and
   seed 6 give the same charge within 1e-5 as without it (3.2868e-16 and 3.5227e-16 C), so it finds the
   point of every converging run. A shunt of 1e9 also converged but moved nbias by 9 mV through the 8 MΩ
   filter. The offset and on-time runs now take noopiter, and seeds 1 to 9 of that ss preset all converge.

Pump noise with the dump node held
   The pump's .noise first ran with both switches on and nothing else. That isolates the dump node and
   leaves the balancing amplifier without feedback, so the source ran at 96 to 120 µA against a 31 µA sink,
   and the pump's jitter (0.58 to 0.92 ps at tt) followed wherever leakage left the dump node. Holding dump
   at vctrl is not enough. In lock the amplifier balances the source with dump 57 mV above vctrl at tt, and
   with dump held at vctrl itself the source gave 82 µA. The deck now finds that level at an operating point
   with both switches off and holds dump there by a source, then turns both switches on, and the bench fails
   if the source, the sink or their difference is more than 20 % off Icp. At tt the source and sink are 31.6
   and 30.8 µA, the pump's share is 0.80 ps and the total 2.62 ps (model bench, tt, commit 6300d3f). The
   hold keeps the balancing loop out of the noise analysis, so the source's and the amplifier's noise is
   counted in full, where in lock the loop makes the source follow the sink below its bandwidth. The figure
   therefore errs high.

meas integ on the offset runs
   In the loop bench's offset deck, meas integ read 3.16429e-16 C at ss with the one-inverter reset and
   3.16425e-16 C with the three-inverter reset, where a trapezoid over the same runs' points gives 3.1470e-16
   and 3.2221e-16 C. The loop bench's offset runs and the model bench's on-time runs now write their current
   and take the charge by the same trapezoid as the pump bench, and the loop bench prints its nominal run's
   meas figure beside it. At ss with vctrl at vmid the two give -6.493 and -6.510 ps, and the seed shift is
   3.14 ps (offset runs alone, commit 6300d3f).

Half-written start-up file
   The first clean-clone sign-off run lost the tt loop bench on one pump seed run, whose ngspice had no
   device models. Runs in one folder share its .spiceinit, and every run rewrote it in place, so a run
   that started while another thread had just truncated the file read no osdi line. The file is now
   written whole through a rename, and only when its text changes.

Pump current from a held up level
   The first loop bench took Icp as the mean of a held up and a held down current, got 83 µA at code 8 and
   chose code 3, which left the loop gain at a third of the plan. Icp is now taken from the sink.

Standby
-------

Standby cut, third attempt
   The ring's standby cut and the vmid follower's enable (told under "Standby current of the ring", "Wake
   kick on nbias", "Gate leakage between standby and running" and "vmid follower in standby") brought the
   core to 21.2 µW in standby at tt (standby testbench) and 22.3 µW (standby bench, tt). With them the loop
   deck at ss stopped with "timestep too small" at 4.03 ns, where the logic's outputs take their reset
   levels, and the ff ring run of range 00, band 32 stopped at 1.20 ns with trtol=1. chgtol=1e-16 ran both
   but made the loop bench too long for sign-off (see "Step control off under the default chgtol"). The
   circuits of the cut and their testbenches are therefore not in the design now, and the core again draws
   about 1 mW in standby. They come back once the loop can run them.
   The same circuits with every deck back at the default step control were run once more at ss (loop bench,
   20 cycles, circuits of commit 27023cf). The block runs and the start run finished, and the loop deck then
   failed at its first time point, after singular-matrix warnings at internal nodes of a detector capacitor
   and of two band capacitors and a failed gmin stepping (preset 0.3209 V). With the cut, the ss loop deck
   has now stopped in two different places under the default step control.
   The third attempt ran that failing case again before any change. The same singular-matrix warnings show
   in the start run, which converges, so they are not the cause. Cut to its operating point, the loop deck
   converged with the follower kept on, and with the follower off but its tail at vdd and its tail stack's
   midpoint at vss. Off, the old follower left both nodes between two off devices, set only by leakage. It
   also converged with the logic's outputs played from a file, and failed under d_cosim even with every
   control bridge forced to 0 V, so the margin is thin. Why d_cosim matters was not traced. The follower now
   parks its inner nodes through devices that are on. With the ring's cut unchanged, the loop deck at ss ran
   all 20 cycles at 4 ps, past the 4.03 ns where the first cut stopped (start error 100.24 ps), and at tt
   with a start error of 99.54 ps. The core draws 23.1 µW in standby at tt, 17.9 µW at ss and 100.3 µW at
   ff (standby bench, commit f262be5). In the clean-clone sign-off run with the cut and the ring's fixed load
   (commit 61f6ecc), the loop bench's start run at ff then stopped with "timestep too small" at 24.77 ns,
   just after osc_en rises and the ring starts from the cut state. The same start deck with the circuits
   before the cut, with and without the fixed load, ran to its end. The cut is therefore out of the design
   again, kept on the branch standby-cut, and the core draws about 1 mW in standby.

Standby testbench start
   The whole core has no operating point at ss -40 °C without a shunt on every node, and vctrl and C1 can't
   carry one, because 10 GΩ leaks about as much as the 0.9 nA that C1 may lose. The standby testbench and the
   standby bench take no operating point. Their supplies ramp from 0 V and every node starts at 0 V except
   vctrl and C1's top plate, which start at the preset. Supplies stepped at 0 or ramped over 2 ns stalled at
   ss -40 °C and at tt, so they ramp over 10 ns (bench) or 20 ns (testbench). pll_ctrl stays in reset until
   the bias has run for 250 ns, its start-up time at ss.

Presets of the standby bench carry the shunt
   The ring's presets come from block runs that carry rshunt=1e10, and the standby bench has none, so there
   the ring starts 0.4 to 0.7 % fast and the pump is still pulling it in when sleep comes. Standby power does
   not depend on it.

Maximum step of the standby bench
   With a 20 ps maximum step the power-up costs a fifth as much and its supply power agrees with the 4 ps run
   within 0.001 %, but the run stopped with "timestep too small" at 464 ns, where osc_en and cp_en rise, on
   xpll.nbias with trap and on xpll.xbias.bypass with gear (standby bench, tt). The bench keeps the loop's 4
   ps throughout, so the power-up takes about 60 % of its transient.

Droop of C1 in standby
   The droop run holds the pump, the filter and the bias, with hold and cp_en driven as pll_ctrl drives
   them. Both change on one edge, C1 floats for 20 µs, and both change back on the wake edge, the start
   cycles and a half before the detector's release (8.5 in the runs below, 10.5 now). It runs at 125 °C at every corner from the corner's preset, with no shunt.
   With the old pump at ff, vctrl rose 220 mV in standby and C1's bottom plate followed to +207 mV, so after
   the wake vctrl stood 25.5 mV high (195 fC). With the parked pump C1 loses 0.030 to 0.113 mV and vctrl is
   0.04 to 0.13 mV low at the detector's release (0.36 to 0.97 fC), against the 2 mV budget. The run takes
   a 5 ns maximum step with chgtol=1e-16, which cuts the step through the control edges. At 200 ps the
   figures agreed with 1 ns within 1 % for five times the CPU.

Droop run at a 5 ns step
   The droop run took a 1 ns maximum step, about 20,000 steps through the 20 µs of standby and 27 to 29 s
   of CPU a run. At 5 ns it gives the figures below, against the clean-clone CI run of commit 6fbf664 (model
   bench at tt and at tt 125 °C, each from its own preset, signoff sim at commit 636db71, and standby bench
   at tt, commit 8990671, schematic).

   ==========================  ===================  ===================  ===================
   Figure                      model, tt            model, tt 125 °C     standby, tt
   ==========================  ===================  ===================  ===================
   droop_c1_mv                 0.07244, 0.07231     0.05556, 0.05611     0.0724, 0.0723
   droop_vctrl_mv              0.08977, 0.08943     0.06937, 0.06979     0.0898, 0.0894
   charge lost (fC)            1.0176, 1.0158       0.7836, 0.7910       1.018, 1.016
   relock_ns                   204, 204             216, 216
   droop_cpu_s                 29.2, 5.4            28.2, 5.6            27.1, 4.6
   ==========================  ===================  ===================  ===================

   Every figure keeps within 1 % of the 1 ns run, the agreement that 200 ps gave against 1 ns, and that is
   at most 0.0006 mV against the 2 mV budget. The relock time does not move. The run costs about 23 s less
   at each of the model bench's five points and the standby bench's three.

Standby windows
   The standby bench took eight 5-cycle windows from the entry into standby. In the clean-clone CI run of
   commit 6fbf664 every corner met the criterion on windows 1 and 2 and read window 3 (21.4908, 15.0689 and
   96.2912 µW at tt, ss and ff), so windows 5 to 7 were never read. The run now ends after window 4, which
   stays as one spare for a later change that settles a window later, and a run that does not settle by
   then fails. At tt the windows 0 to 4 and the power of 21.4908 µW came out the same to the last printed
   digit, and the standby deck took 312.2 s of CPU against 403.0 s (standby bench, tt, signoff sim at
   commit 8990671, schematic). ss and ff were not run again.

Wake from standby on transistors
   `make wake-run` first ran the whole core at tt from power-up, let the loop settle for 150 cycles, put it
   into standby for 12 cycles and woke it. Up and down stay low from the pump's bias to the
   first compared edge, and there the net pump pulse is 82.0 ps against a phase error of 78.8 ps, so no
   stale pulse is pumped. The error then falls through zero and the mean over compared edges 11 to 20 is
   -21.9 ps. A first version of the run slept after only 7 cycles of the pump, while the ring was still
   about 0.5 % fast of its preset, and the frequency error then dominated the wake.

Buffer park at a wake
   The output buffer parked y, and xin through Rf, at vdd while en was low, and the stopped ring leaves oscb
   low. On a wake, oscb's first rise then lifted xin 0.33 V above vdd (1.029 V), and y fell as soon as en
   rose, so clk_out gave one edge 32 ps after osc_en, before the ring ran, and 188 crossings in the 20 ns
   after osc_en. These figures are from a deck of the ring woken from the cut into the buffer, with the
   core's enable inverters, at tt and 125 °C with a 4 ps step (schematic). The buffer now parks y at vdd and
   xin at vss, with Rf opened by a pass gate, so the first rise lifts xin from vss to 0.66 V. In the same
   deck clk_out's first edge comes 24 ps after oscb's first rise (509 ps after osc_en), with 197 crossings
   in the 20 ns. The buffer alone draws 0.29 µA in standby with either park.

   The pass gate first sat next to xin (commit df6b94d). The buffer bench at tt then gave 48.98 to 50.81 %
   at -40 °C and 49.40 to 51.39 % at 125 °C over its seeds (signoff sim, schematic), 0.45 to 0.68 points
   above the clean-clone CI run of commit 6fbf664 (48.49 to 50.13 % and 48.94 to 50.76 %). xin swings over
   most of the supply and the gate's on-resistance follows it, so the gate rectified the swing and held
   xin's mean 5.9 mV above y's. An nmos switch alone gave 53.59 % and a pmos switch alone 46.66 % (the bench's
   deck without mismatch, tt and 125 °C). Rf is now split into two 50 kΩ halves with the pass gate between
   them, where the antiphase swings of xin and y cancel. That deck then gives 49.65 % at 125 °C and 49.20 %
   at -40 °C, against 49.61 and 49.13 % for the buffer before the park, and offsets of ±45 mV on the pass
   gate's thresholds move it by 0.02 points, so the pass gate carries no mismatch. The parked devices draw
   no random offset, so every seed keeps the offsets of the bench's earlier runs. The buffer bench was not
   run again on the split, and adding the nominal shift to the CI run's seeds gives about 48.55 to 50.20 %
   at -40 °C and 48.99 to 50.80 % at 125 °C, an estimate and not a run. The planted narrow last pmos still
   applies to the buffer.

   In the transistor wake run (make wake-run at tt and 125 °C, commit 6ad8593, schematic) xin reaches at most
   0.665 V in the 20 ns after osc_en rises, and clk_out crosses vdd/2 195 times there, the first 540 ps
   after osc_en. The park puts xin at vss through a device in every deck where the buffer starts disabled.
   The start and loop decks, whose operating points depend on the buffer's node sets (see "Parked buffer
   input"), and the wake counts were not run on it.

Relock on transistors
   make wake-run now wakes the whole core at tt and 125 °C from the state that 20 µs of standby leave and
   runs to 500 ns after sleep falls (doc/wake_run.rst). The logic writes the preset's codes, is enabled and
   put to sleep at once, and enters standby through its own park state four cycles after osc_en rises, with
   the pfd held throughout. Its state, codes and controls are then those of any standby. Only warm_start differs, because
   no lock came before the sleep, and it sets the lock flag's threshold and drives no analog control. Until
   a cycle into standby the testbench holds vctrl, both plates of C1 and nbias through switches from
   sources. vctrl, c1top and c1bot take the droop run's levels just before its wake edge (vctrl 0.30 mV
   under the preset, C1 0.056 mV, c1bot at -0.24 mV), and nbias its block-run level. The model bench starts
   its relock from the same droop run, taken at the pfd's release (C1 0.068 mV and vctrl 0.069 mV low), so
   both start from the same filter, and the run gives the model the start error measured on transistors
   (the divider's first fb edge after the reference edge that releases it). The relock is the compared edge
   from which the error stays within 20 ps to the end of the run, over at least 16 edges.

   The ring's phase at the divider's release follows its frequency over the start cycles, so the run's own
   start is 82.6 ps, close to the model's best. A second run delays every reference edge from edge 20 on,
   inside the start cycles, by 35 ps (--reference-delay 35), which gives 247.3 ps, close to the model's
   worst start of 257.9 ps. Both runs are of the schematic at tt and 125 °C, the first from commit 6ad8593
   and the second from commit 1613f4e, with the same circuits.

   =====================  ============  ==============  ===============  ============  ==========
   Run                    Start (ps)    First error     Relock edge,     Model edge,   CPU (s)
                                        (ps), model     time (ns)        time (ns)
   =====================  ============  ==============  ===============  ============  ==========
   own start              82.6          83.8, 82.6      8, 74.0          9, 78.0       1299
   reference 35 ps late   247.3         248.1, 246.7    64, 298.1        41, 206.1     1378
   =====================  ============  ==============  ===============  ============  ==========

   Times run from sleep's fall, and the model's are put on the run's timeline. Both relocks pass against
   500 ns. No stale pulse is pumped in either run, since up and down stay low from the pump's bias to the
   first compared edge, and there the net pulse is within 2 ps of the error. The model bench counts three
   synchroniser cycles where the run takes two and a half, and its worst start gives 216 ns.

   From the small start the two agree within 4 ns, and the undershoot reaches -18.6 ps, 1.4 ps inside the
   window. From the large one the transistors take 92 ns longer, because their error settles at the loop's
   static phase error (-12.9 and -13.9 ps over the last ten compared edges) and the model's settles at
   zero. The undershoot after the zero crossing reaches -42.6 ps at edge 21 and comes back inside -20 ps
   only at edge 64. The model's 216 ns for the relock row is therefore optimistic by about 90 ns at the
   worst start, and the margin on transistors is about 200 ns. The earlier direction check read this same
   undershoot (a mean of -41.2 ps over edges 11 to 20 at tt and 25 °C from 264.7 ps) as a correction of the
   wrong sign, but a type-II loop overshoots after a large start, and the static error adds to it. The wake
   decks took 1159 and 1229 s of CPU for 554 ns, against 2981 s for the earlier run that first locked for
   150 cycles. ss and ff were not run.

   On the final circuits (junction terms, the mended ring, the 10-cycle start and the pump's offset
   mend; make wake-run of commit 1bd2def, schematic, 1270 s of CPU) the run started from 251.0 ps,
   pumped no stale pulse, and stayed within 20 ps from compared edge 83 on, 382.0 ns after sleep falls,
   against 218.0 ns for the model from the same start. The static phase error on transistors is larger
   since the junction terms (-16.2 ps at the last edge shown), so the undershoot takes longer to come back
   inside -20 ps, and the model's relock is now optimistic by about 160 ns at this start. The relock
   still passes against 500 ns on transistors, with 118 ns of margin. The buffer's xin reached at most
   0.668 V in the 20 ns after osc_en, and clk_out crossed vdd/2 195 times there, the first 554 ps after
   osc_en.

Phase-domain model
------------------

Kick runs without an operating point at ss
   In the sign-off run of commit 216a0e8 the model bench at ss stopped in its unkicked ring run: with en
   high at the operating point the ring sits at its mid-rail balance, and with the present bias no operating
   point was found (singular-matrix warnings at band capacitors' internal nodes, gmin and source stepping
   failed), with or without a 1e10 shunt. The kick runs now start the ring from its stopped state with en
   rising at 0.2 ns, nine ring cycles before the first kick, as the loop bench's block runs do. The model
   bench at ss then gives 8.19 MHz, 62.4°, 2.85 ps and 3.36 µs (signoff sim, commit c295ab3).

Kick runs at ss -40 °C with the loaded ring
   With the ring's fixed load the band search at ss lands on range 01, band 20, and the unkicked ring run
   had no operating point there again ("trouble with node xbias.en_b", NaN in the solution). Operating-point
   copies of that deck converged at one of five values of vctrl from 0.29 to 0.33 V, with the ring before
   the load (band 30) as with it (band 20), so the start was a draw. The block runs that set the presets
   carry a 1e10 shunt and never failed there, and the kick runs now carry the same shunt. The model bench at
   ss then gives 8.26 MHz, 62.37°, 3.00 ps and 3.37 µs, and relock 260 ns at 125 °C (signoff sim, commit
   72389a7, on the loaded ring).

Relock after standby
   The relock model starts the time loop at the divider's release, with C1 and vctrl low by the droop run's
   figures, and releases the detector on the next falling edge. The first compared error is the ring's phase
   at the release plus the dividers' latency, so the worst of 16 starts over one ring period after 70 ps is
   taken. relock_ns counts from sleep's fall through the synchroniser and the start cycles until the error
   stays within 20 ps. With 8 start cycles the model bench gave 216 ns at tt and 260 ns at ss at 125 °C (ring block runs at 4
   ps), and the start phase sets the time, not the droop.

Bias start-up run stalled at the enable edge
   The model bench's bias start-up transient stopped with "timestep too small" at the enable edge, at
   25 °C or 125 °C depending on the step and the method. It now starts with en already high and every
   other node at 0 V, integrated with gear.

Noise analysis with no AC input
   ngspice's .noise gives no output at all when its input source has no ac value. Every noise deck of the
   model bench sets one.

Pump on-time from the reset limit
   The pump's .noise was first scaled by the detector's 50 ps limit on its reset pulse, an assumption and not
   a run. The model bench now runs the detector and pump at the corner with aligned edges through inverter
   drivers, as in the loop bench's offset runs, takes the offset that nulls the pump's charge, and runs again
   with fb moved by it. The time that either switch is on in that second run scales the pump's noise: 39.4
   ps at tt (24.5 ps with both on, the up switch turning on 11.7 ps after the down switch), 44.0 ps at tt 125
   °C, and 43.2 and 53.2 ps at ss with R and C at -20 % at -40 and 125 °C. At tt the pump's share fell from
   1.04 to 0.92 ps and the total from 2.70 to 2.66 ps (model bench, tt, before the ring's standby cut). The
   time with one switch on is counted at the noise of both, so the pump figure errs high.

Kick runs two cycles apart
   The kick runs put their 24 kicks four ring cycles apart and read each kick's shift from the edges more
   than two cycles after it, so each of the two runs lasted 21.8 ns at 1 ps. In the kick runs of the
   clean-clone CI run of commit 6fbf664 the first edge after a kick carries only part of the shift, and the
   second comes within a few per cent of it (an ISF read from the second edges alone has a mean 2.0 to 3.6 %
   lower at the five model points). The kicks are now two cycles apart, and a shift is read from the edge
   more than one cycle after the kick, on both sides of it. The residual of the second edge then enters one
   kick with one sign and the next kick with the other, and a run lasts 12.2 ns. The layout needs the ring
   within 2 % of 5 GHz, where its preset puts it within 0.1 %, and a ring further off fails the ISF's
   extraction for want of an edge between two kicks. Taken from the CI runs' edges as a sum of single kicks,
   that reading moved the ring's free-running noise by at most 0.04 dB at the five points. The model bench
   gave the figures below (signoff sim at commit 636db71 for the noise figures and at commit 932b609 for the
   ISF and the CPU, model on schematic runs), against the CI run. The ISF figures of the CI run are taken
   again from its kick runs as "ISF mean over the cycle" now takes them.

   =======================  ===================  ===================
   Figure                   tt                   tt 125 °C
   =======================  ===================  ===================
   jitter_ps                2.5468, 2.5491       2.6827, 2.6855
   jitter_ring_nodes_ps     1.2906, 1.2952       1.4284, 1.4337
   phase_noise_1mhz_dbc     -97.073, -97.068     -96.575, -96.570
   isf_mean_s_per_fc        1.6404, 1.6564 e-13  1.3427, 1.3589 e-13
   isf_rms_s_per_fc         6.6283, 6.6493 e-13  6.5310, 6.5516 e-13
   model_cpu_s              310.9, 132.0         301.6, 131.3
   =======================  ===================  ===================

   The tolerances taken are 0.5 % of jitter, 0.05 dB of phase noise, 2 % of the ISF's mean and 0.5 % of its
   rms, and every figure keeps within them. The two kick runs now take 95.8 and 95.9 s of CPU
   (kick_runs_cpu_s). model_cpu_s fell by 178.9 and 170.3 s with the on-time, droop and bias start-up runs
   below, which leaves about 105 to 115 s a point for the kick runs (an estimate, since the CI run did not
   print their CPU and the machine's load moves a run's CPU by several per cent). ss, ff and ss 125 °C were
   not run again.

ISF mean over the cycle
   isf_mean_s_per_fc and isf_rms_s_per_fc were the plain mean and rms over the kicks. Each kick comes 1/24
   of a 200 ps cycle later in its cycle than the one before, but the ring runs at 199.9 ps, so their phases
   drift against it, and four cycles apart they spanned just over one cycle. The last kick fell at phase
   0.901 beside the first at 0.903, where the ISF is high, and the plain mean counted that part twice. Two
   cycles apart they span 0.98 of a cycle, and the plain mean fell from 1.859e-13 to 1.755e-13 s/fC at tt
   and from 1.632e-13 to 1.498e-13 s/fC at tt 125 °C (model bench, commit 636db71, against the CI run of
   commit 6fbf664), while the ISF over the cycle moved by about 1 %. Both figures are now taken over the ISF
   interpolated across the cycle, as the noise model takes it, so the noise figures do not change with it.
   The values are in the table of "Kick runs two cycles apart".

One-edge on-time runs
   The on-time runs were two 8.6 ns runs at 1 ps of the offset deck's form, 42 s of CPU a point. They now
   take the pump bench's one-edge form (told under "One-edge runs of the pump bench" and "Shorter one-edge
   runs"): one edge at 0.2 ns, the pulse up to 0.5 ns and the mean leakage from 0.5 to 0.8 ns for the rest
   of the cycle. The model bench gave the figures below (signoff sim, commit 636db71, schematic), against the
   clean-clone CI run of commit 6fbf664.

   =======================  ===================  ===================
   Figure                   tt                   tt 125 °C
   =======================  ===================  ===================
   pump_lock_offset_ps      -6.234, -6.232       -8.280, -8.263
   pump_lock_residual_ps    -0.107, -0.100       -0.189, -0.208
   pump_on_time_ps          38.732, 38.745       43.448, 43.433
   pump_both_on_ps          23.733, 23.733       25.693, 25.693
   pump_lock_cpu_s          42.3, 4.5            42.2, 4.7
   =======================  ===================  ===================

   Every figure keeps within 0.05 ps, the agreement that the pump bench asks of a one-edge offset against
   the settled cycles, and the runs cost about 37.5 s less at each point. The pump bench makes that check at
   tt, ss and ff in sign-off, on the same detector and pump.

Bias start-up run of 0.45 µs
   The bias start-up run lasted 0.6 µs, and the slowest point, ss at 125 °C, settles at 245 ns. Taken from
   the CI runs' own waveforms cut to 0.45 µs, bias_start_ns moved by at most 0.10 ns (245.268 to 245.168 ns
   at ss 125 °C) and precharge_ns by at most 0.18 ns (212.228 to 212.048 ns), and tt, ff and tt 125 °C did
   not move (clean-clone CI run of commit 6fbf664, schematic). The run now stops at 0.45 µs, and at tt and
   tt 125 °C it gave 156.422 and 165.161 ns, unchanged, and cold lock 3.24642 and 3.22316 µs, unchanged
   (model bench, signoff sim at commit 932b609, model on schematic runs). The tolerance taken is 0.2 ns. It
   is a quarter of a run of about 15 s of CPU (an estimate from its wall time), so it saves about 4 s a
   point, too little to read from model_cpu_s beside the machine's load.

Phase margin at the passive crossing (open)
   At ss with R and C at -20 % the search keeps range 00, and Icp·Kvco rises only from 52.7 to 62.9 µA·GHz/V
   while R·C falls to 0.64 of its ss value. The crossover then sits at 2.0 times the filter's zero (4.9 at
   ss), and the model bench gives 7.15 MHz and 56.8° at -40 °C and 6.47 MHz and 55.3° at 125 °C. With C1/C2 =
   16, a margin of 58° needs the ratio between 2.17 and 7.83, and the passive spread alone moves it by 0.51
   to 1.73 when Icp·Kvco stays put. A pump code of 10 at range 00 gives 59.4° and 58.0° at the two crossings
   (model bench with the code changed in a copy), but ff, which keeps range 00 too, then reaches 14.4 MHz,
   and code 11 would take it to 15.8 MHz. The kept range mixes process with the passive spread, so no code
   keyed on it meets both, and the step was not made. A tuning transconductance set by its resistor (today
   about half of gm_t comes from the device) would make Icp·Kvco follow 1/R and leave the ratio moving as
   R·C only, about 60.4° and 61.3° at the ends by arithmetic. That is a change of the ring's tuning pair and
   of its noise, and it is not built.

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

Logic flow
----------

Feedback counter short of 2 GHz at the slow corner
   In the first flow run the kit's adder map turned fb_count's increment into a ripple of ten HAxp5 half
   adders, and the fb_clk domain missed its 500 ps period by 105.5 ps at the slow corner before any derate
   (fmax 1.65 GHz). The flow also handed ABC an empty clock period, because it takes the period from the
   first `-period` in the SDC and found a Tcl variable there. The flow's configuration now gives ABC the
   500 ps period and no adder map, so ABC builds the incrementers itself.

Setup margin eaten by the derate
   The flow repairs setup to its own margin without the 5 % derate. With a 25 ps margin the routed design
   kept 37 ps in the flow's report but 11.7 ps in our STA at the slow corner. A 60 ps margin leaves 32.7 ps
   with the derate, for three more cells, and hold at the fast corner goes from 28.7 to 24.0 ps.

Feedback clock period and the crossings
   fb_clk is timed at 2 GHz. The ring's fastest code (range 11, band 0) runs 18 GHz at tt, which is 1.5 GHz
   after N = 12, and we keep a third more for ff, where that code has not been run. The two clocks are
   asynchronous groups, because only a toggled request and its acknowledge cross, through two flops each,
   and the count is read only once acknowledged. The release of rst_n in the fb_clk domain is untimed too.
   This is safe because div_rst_n is low in reset, so fb_clk is stopped when rst_n rises.

Passive crossings
-----------------

Phase margin centred over the passive crossings
   The crossover sits at x times the filter's zero, and x follows Icp·Kvco·R²·C1. With 9 pF, 0.5625 pF
   and 11 kΩ the crossings put x at 1.80 (ss with R and C at -20 %, 125 °C) and 7.15 (ff with R and C at
   +20 %, -40 °C), so the slow one gave 54.90° and 6.35 MHz (model bench, design review, "Review of the block
   benches, the flow and the standby attempts", case S2). With C1/C2 = 16 the margin is 58° or more only for x from 2.17 to 7.83, a span of
   3.6, while the crossings span 4.0. No scaling of C1 alone can then keep 58° at both ends, and the ratio
   has to grow.

   Three steps were tried. The figures of the second come from model/transfer.py applied to the loop gains
   and hold switch resistances that the model bench printed at the crossings, which reproduce the design
   review's runs of 9 pF and of 10.8 pF within 0.01°. They are arithmetic, not runs.

   .. list-table::
      :header-rows: 1

      * - Filter
        - ss, R and C -20 %, -40 / 125 °C
        - ff, R and C +20 %, -40 / 125 °C
        - Source
      * - C1 and C2 ×1.2 (10.8 and 0.675 pF), 11 kΩ
        - 59.12° 6.98 MHz / 57.42° 6.12 MHz
        - 57.03° 12.44 MHz / 58.75° 10.92 MHz
        - model bench, design review
      * - C1 11 pF, C2 0.5625 pF, 11 kΩ
        - 60.85° 6.90 MHz / 59.05° 6.06 MHz
        - 60.36° 12.65 MHz / 61.93° 11.01 MHz
        - arithmetic
      * - C1 11 pF, C2 0.5625 pF, 11.5 kΩ
        - 61.79° 7.11 MHz / 60.14° 6.22 MHz
        - 59.25° 13.13 MHz / 60.99° 11.46 MHz
        - model bench, commit fd888dc

   Scaling both capacitors keeps the ratio and only moves the narrow window, so both ends stop near 57°.
   Raising C1 alone to 11 pF makes the ratio 19.6, whose 58° window runs from 2.0 to 10.2. It also gives
   the slow crossing more margin and so less peaking, and its bandwidth at 125 °C falls to 6.06 MHz. R at
   11.5 kΩ restores 6.22 MHz there and moves x to 2.30 to 9.46, which the fast crossing at -40 °C takes
   with 59.25°. C2 was kept because it takes each pump pulse, and the reference spur was measured with it.
   With C2 fixed and the slow crossing kept above 6.2 MHz, a grid of R and C1 on the same arithmetic
   reaches at best 59.4° (11.4 kΩ, 10.8 pF), so the built values are within 0.2° of it.

   The model bench with the built filter (schematic, C1 11 pF, C2 0.5625 pF, R 11.5 kΩ):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Phase margin
        - Bandwidth
        - x
        - Jitter
        - Relock
        - Commit
      * - tt 25 °C
        - 64.66°
        - 10.32 MHz
        - 5.57
        - 2.56 ps
        - 200 ns
        - 800e3bb
      * - tt 125 °C
        - 64.89°
        - 9.61 MHz
        - 5.25
        - 2.70 ps
        - 212 ns
        - 800e3bb
      * - ss -40 °C
        - 63.69°
        - 8.57 MHz
        - 6.51
        - 2.95 ps
        - 228 ns
        - fd888dc
      * - ss 125 °C
        - 64.14°
        - 7.92 MHz
        - 6.12
        - 3.09 ps
        - 244 ns
        - fd888dc
      * - ff 125 °C
        - 64.76°
        - 10.47 MHz
        - 3.78
        - 2.31 ps
        - 196 ns
        - fd888dc
      * - ss, R and C -20 %, -40 °C
        - 61.79°
        - 7.11 MHz
        - 2.61
        - 2.80 ps
        - 248 ns
        - fd888dc
      * - ss, R and C -20 %, 125 °C
        - 60.14°
        - 6.22 MHz
        - 2.30
        - 3.30 ps
        - 272 ns
        - fd888dc
      * - ff, R and C +20 %, -40 °C
        - 59.25°
        - 13.13 MHz
        - 9.46
        - 2.11 ps
        - 140 ns
        - fd888dc
      * - ff, R and C +20 %, 125 °C
        - 60.99°
        - 11.46 MHz
        - 8.40
        - 2.35 ps
        - 164 ns
        - fd888dc

   The relock row is judged at 125 °C. Commits fd888dc and 800e3bb hold the same filter devices and differ
   in comments only. The hold switch is 5.7 % of R at the slow crossing at 125 °C and at most 3.8 % at the
   corners. The loop, pump and standby benches first ran with this filter in the clean-clone sign-off run
   of commit b31bb9e: the loop locked at tt, ss and ff, the reference spur was -87.3, -91.0 and -84.7 dBc,
   and the model comparison at ss came to 44.86 % on settling ("Model comparison at ss with the present
   filter").
   tests/test_filter_margin.py holds the crossings' loop gains from these runs and checks that the values
   in spice/lpf.sp keep 58° and 6 to 15 MHz on them.
   With the planted tenfold C2 (C1/C2 of 1.96) the model bench at tt gives 26.32° and 5.92 MHz (patched
   copy of commit 800e3bb), so the fault is still caught by the phase margin row.

Output duty cycle
-----------------

Ring's low duty passed through the buffer
   The output ran at 47.18 to 50.63 % over the 20 seeds in CI, lowest at ff -40 °C, 0.18 points above
   duty_low. Buffer-only runs on the ring's recorded waveform without mismatch (commit e6731dd, ff -40 °C)
   showed where it came from. The ring's oscb has 46.36 % duty, the first stage's output y 46.68 % (taken
   inverted), and the chain raised it to 47.67 %. The chain was not the cause, and sizing it for equal rise
   and fall delays would have lowered the output. The self-biased stage holds the mean of y at the mean of
   xin, and it corrects duty only by moving xin's level against its trip point. oscb's edges take about
   5 ps of the 200 ps period, so although the self-bias held xin's mean 54 mV above oscb's, the duty moved
   by only 0.3 points. Taking the feedback from after the chain would leave the same edges at xin, so it was
   not built.

   Most of the spread over seeds came from the last stage, 12/10 fins into 10 fF with 20 mV/ps edges at
   ss 125 °C. In seed 15 there it added 1.5 points more than it did without mismatch.

   The chain now makes up the ring's deficit on purpose. The second stage has a 2-fin nmos against a 5-fin
   pmos, so c2 falls late and out with it, the third stage has 8/7 fins and the last 24/20. A skew set by
   device strength grows about 1.5 times from ff -40 °C to ss 125 °C while the ring's deficit shrinks, so
   the design is centred between those two corners rather than at tt. The buffer's supply current without
   mismatch rises from 54.3 to 63.2 µA at tt -40 °C and from 54.9 to 64.7 µA at tt 125 °C (buffer-only
   runs), 6 to 7 µW more against the loop's 2.08 mW at tt.

   The buffer bench gives, on the schematic at commit 64119f1:

   ====== ======= ========== ============ ======== ========
   Corner Temp    Input duty No mismatch  Lowest   Highest
   ====== ======= ========== ============ ======== ========
   ff     -40 °C  46.36 %    48.46 %      48.03 %  49.06 %
   ff     125 °C  46.84 %    49.24 %      48.74 %  49.96 %
   tt     -40 °C  46.69 %    49.14 %      48.59 %  49.92 %
   tt     125 °C  47.22 %    49.92 %      49.29 %  50.85 %
   ss     -40 °C  47.12 %    49.95 %      49.19 %  51.02 %
   ss     125 °C  47.41 %    50.59 %      49.76 %  51.83 %
   ====== ======= ========== ============ ======== ========

   Seed 9 is the lowest and seed 15 the highest at every corner. The same bench at ff -40 °C before the
   change gave 47.18 to 48.43 % (commit e6731dd). With the planted fault, the last stage's pmos at the 8
   fins of the stage before it, the lowest seed gives 44.26 % at ff -40 °C, and duty_low fails there
   (buffer bench on a patched copy of commit b0efd60).

   A chain of 6/2, 8/8 and 24/22 fins built from repeated 2-fin units kept the seeds at ss 125 °C within
   1.2 points, against 2.0 for single devices at 5/2, 8/8 and 24/20, but each buffer-only run took 3.3
   times as long, so the chain keeps single devices.

Testbench starts
----------------

Loop start at the passive crossing
   At ss with R and C at -20 % the loop bench's start deck found no operating point. Dynamic gmin, true gmin
   and source stepping failed after singular-matrix warnings at band-capacitor and detector-capacitor nodes,
   and the transient stopped with "timestep too small" at its first point, so the closed loop could not be
   judged there. The start, loop, standby and wake decks now take no operating point. The core's supply
   ramps from 0 V over 10 ns with uic, and only the nodes that must hold a preset start away from 0 V:
   vctrl and C1's top at the preset vctrl, and nbias and the bypass timer (delayed) of the bias at their
   levels in the operating point of the ring's block run at the preset codes. The bypass timer is set so
   that the bypass stays off, rather than joining nbias to nbias_raw for 300 ns. Every other bias node,
   vmid included, settles within 20 ns of the ramp, before the ring starts at 24 ns, so no bias start-up is
   simulated (bias alone, tt and both passive crossings). The node names sit in one table in the loop bench.
   The start deck alone then ran to its end at tt, at ss -40 °C with R and C at 0.8 and at ff 125 °C with
   R and C at 1.2 (100.1, 107.2 and 97.5 s of CPU, the tree of commit 0a71912 but for deck comments), and the loop bench at both passive
   crossings locked (table below).

Filter and nbias drained during the ramp
   With initial conditions alone, the start deck lost 1.7 mV of vctrl at tt, 0.2 mV at the ss crossing and
   2.9 mV at the ff crossing, and a deck of the bias alone lost 0.4 mV (ss crossing) to 1.8 mV (ff crossing)
   of nbias, all in the first 5 ns of the ramp. While the supply is still below a threshold, the clamp's and
   the bypass's PMOS pass gates have their gates near 0 V and conduct from the preset nodes into vmid and
   nbias_raw. The ring moves about 20 times as much with nbias as with vctrl, so 1.8 mV would be about 1 %
   of its frequency. The decks now also hold the filter and nbias by sources through switches that open half
   a reference cycle before the logic starts the ring, after its last code step. After the release nbias
   moved by 9 to 19 µV when the ring started and vctrl by under 10 µV (start deck, the same three points).

Preset error of the exact start
   The shunt of 10 GΩ stays in the block runs, which the model and pump benches share, and in the start and
   loop decks, which start nbias at the block runs' level. The loop's ring then runs at exactly the block
   runs' bias, and what is left is the 4 ps step: loop_preset_error_pct is 0.130 % at tt, 0.136 % at the
   ss crossing and 0.109 % at the ff crossing (loop bench, commits 0a71912 and 9bdc136), against 0.13 % for the ring alone at 4 ps against
   1 ps (told under "Step control off under the default chgtol"). That misses the 0.1 % aim. The operating-
   point start used to put the step of the logic's codes from all low to their reset values on nbias, which
   ran the ring about 0.1 % fast (told under "Range step at the start kicks nbias") and hid most of the step
   error. The hold now takes that kick out, and the register writes that follow come before the release too.
   This is open: a loop at 2 ps would cost about twice the CPU, and block runs at 4 ps stall.

Model not compared at tt
   At tt the ring's 0.13 % shortfall leaves the transistor response only 0.96 ps below its settled mean
   after the 100 ps start, under the comparison's floor of 1 ps, so the bench stopped with "the response has
   no overshoot past its settled mean" and every loop row at tt went unmeasured (loop bench, tt, commit
   0a71912). The model from the same start shows the same thing. With the measured preset error of -6.49 MHz
   its overshoot is 0.28 ps, with none 16.5 ps and with +6.49 MHz 38.5 ps. The old start's kick on nbias
   was what made the overshoot large enough. The bench now leaves only the comparison's rows unmeasured when
   the comparison can't be made (commit 9bdc136), so at tt lock, static phase error and power are still
   judged, and model_settling_bound and model_peak_bound stay unmeasured until the preset error is mended.
   The tt figures below were read from that run's log. At the ff crossing the overshoot is 0.03 ps and the
   model is not compared either, while at the ss crossing it is 10.6 ps and the model is within 2.66 % on
   settling and 10.08 % on overshoot.

   Sign-off therefore keeps the operating-point start of the start and loop decks, under which the
   criterion held at compared edge 109 or 110 at every corner and the model was compared everywhere in the
   clean-clone run of commit e14b8ac. The start from the preset stays in the bench as LOOP_START=preset,
   which make crossings sets, because it is the only start that runs at ss with R and C at -20 %. Mending
   it for sign-off needs the loop's ring to run at the block runs' discretisation (a loop at 2 ps, about
   twice the CPU, or chgtol=1e-16, three times or more) or the code-step kick on nbias let through after the
   hold, and neither was run here. Until then the passive crossing at ss is judged on the model bench and
   by this one loop run, not in CI.

Loop cycles
   The criterion first held at compared edge 109 or 110 at every corner after the 100 ps start, and the
   loop bench with this start gives 110 at tt, 111 at the ss crossing and 110 at the ff crossing. The loop now runs 144 reference
   cycles, 130 compared edges, which leaves one 20-cycle window of margin (170 before). The loop's transient
   from the preset cost 1221 s of CPU at tt against about 1500 s for 170 cycles. With the operating-point
   start that sign-off keeps it cost 1592, 1564 and 1607 s at tt, ss and ff, and the criterion first held
   at compared edge 109, 110 and 109 (clean-clone sign-off run of commit b31bb9e).

Standby bench from the preset
   The standby bench starts from the loop's preset in the same way and no longer waits 62 reference cycles
   for the bias, so its transient ends about 250 ns earlier. At tt (standby bench, commit 9bdc136)
   the core draws 1013.08 µW in standby against 1017 µW in the last CI run, still far above the 50 µW
   budget because the standby cut is out of the design. The awake ring runs 5.012 GHz with 2080.2 µW, and
   the bench took 565.7 s of CPU (standby transient 411.7 s) against about 820 s.

.. list-table:: Loop bench with the start from the preset (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss, R and C at 0.8, -40 °C
     - ff, R and C at 1.2, 125 °C
   * - Commit
     - 0a71912
     - 9bdc136
     - 9bdc136
   * - Range, band, Kvco
     - 01, 24, 2.51 GHz/V
     - 00, 24, 2.41 GHz/V
     - 11, 31, 1.68 GHz/V
   * - Start error at the first compared edge
     - 99.47 ps
     - 99.97 ps
     - 101.80 ps
   * - locked, compared edge of the first criterion hold (of 130)
     - 1, 110
     - 1, 111
     - 1, 110
   * - lock rises (from the start of the run)
     - 336.1 ns
     - 340.1 ns
     - 336.0 ns
   * - Static phase error (loop offset plus seed shift)
     - 12.39 ps
     - 12.19 ps
     - 13.01 ps
   * - Supply power
     - 2.076 mW
     - 1.607 mW
     - 3.173 mW
   * - loop_preset_error_pct
     - 0.130 %
     - 0.136 %
     - 0.109 %
   * - settle_error_pct, peak_error_pct
     - not compared
     - 2.66 %, 10.08 %
     - not compared (overshoot 0.03 ps)
   * - CPU: start deck, loop transient, whole bench
     - 111.7, 1220.7, 2057 s
     - 142.9, 1319.5, 2372 s
     - 102.6, 1227.6, 2032 s

Standby cut, fourth attempt: a weak wake edge
---------------------------------------------

This attempt is not in the design. Its circuits, the counting script (make wake-counts, doc/wake_counts.rst)
and its runs are in the history at commit 4114a4d, merged without their changes.

Cut switches on a weak stage
   The ring's cut and the vmid follower's enable are back as in the third attempt, and en now reaches the
   cut switches (the 1024-fin stack switch, the park on vp and the compensation drive) through an inverter
   of one fin each. vp then falls from vdd to its running level over about 250 ps at tt instead of 35 ps,
   as a switch driven by a gate of the chip's logic would turn it on, rather than a 10 ps bridge edge
   straight onto a wide gate. Two one-fin pmos in series took 450 ps, but then the first ring cycles
   after en ran 0.08 % slow at tt (range 01), and the block runs count rises 6 to 16 after en for the
   presets. With one fin they run 0.003 to 0.05 % slow over ranges 00 to 11 at tt (0.013 % at range 01).
   The table gives the ring wake testbench at band 33 and 2 ps (commit 6d8ecc8, schematic) for ranges
   00 to 11. The turn-on is the time from en to vp 90 % of the way to its running level, the kick is
   nbias over rises 50 to 80 against standby, and the start is rises 6 to 16 against rises 50 to 80.

   ===========  ==================  ======================  ===========================
   Corner       Turn-on (ps)        nbias kick (µV)         Start against running (%)
   ===========  ==================  ======================  ===========================
   tt 25 °C     235, 246, 264, 274  -0.1, 0.6, -0.2, -10.9  -0.003, -0.013, -0.035, -0.050
   ss -40 °C    304, 319, 340, 351  -18.2, -24.2, -32.7,    -0.003, -0.013, -0.033, -0.043
                                    -46.5
   ss 125 °C    304, 326, 367, 381  7.2, 5.7, -2.4, -15.0   -0.009, -0.030, -0.056, -0.066
   ff -40 °C    173, 179, 190, 196  -6.7, -0.9, 10.1, 2.4   -0.001, -0.009, -0.027, -0.037
   ff 125 °C    172, 179, 195, 205  34.2, 48.5, 61.3, 57.4  -0.002, -0.017, -0.042, -0.055
   ===========  ==================  ======================  ===========================

   The kick is the one of "Gate leakage between standby and running" and did not move with the weak stage
   (the cut of commit b812328 gave -18.2 and -24.2 µV at ss and 34.3 and 48.6 µV at ff for ranges 00 and
   01). The largest supply current in the 3 ns after en is never more than 0.6 % above the running ring's
   own peak, with the weak stage as before it, so the ring's cycles and not the wake set the supply's
   peak. The running ring (rises 50 to 80) is 0.011 % faster at range 01 and 0.023 % at range 10
   at tt than in the testbench run of commit b812328, where en drove the switch's gate from the
   testbench's source through 100 ohm. Driven by any inverter the gate sits 1.7 mV above vdd while the
   ring runs, with one fin as with eight (4.24955 and 4.24967 GHz at range 01 against 4.24908 GHz), so the
   difference comes from a real driver and not from the weak one. At ss and ff ranges 00 and 01 move by
   -0.005 to +0.021 %.

Bypass timer's node inside the wrappers
   The decks now start the bias's bypass timer (delayed) at its block-run level by name, xbias.delayed in
   the ring's block runs and xpll.xbias.delayed in the core. With the body of the bias inside the bias
   wrapper the block runs' node was xbias.xswitched.delayed, and every block run of the standby bench
   failed on the missing vector. The body is now the cell bias_core with delayed as a port, the bias cell
   and the core's clamp-gated wrapper in pll.sp each keep it as their own node, and signoff's cell netlist
   reaches bias_core from the bias cell.

Step control of the decks that wake the ring
   The weak stage alone does not keep the decks in which the ring starts from the cut state from
   stalling at a 4 ps step. Each deck was cut 16 ns after the ring's start (the wake deck after its wake)
   and run once at tt, ss and ff at -40 and 125 °C and at ss with R and C at 0.8 and ff with R and C at
   1.2 at both temperatures, at the presets that the logic's search finds there (make wake-counts at
   commit 4114a4d). Before the decks started from the preset (commit 5200692), the start deck at 4 ps
   stalled in 4 of 10 runs and the loop deck in 3 of 10, each within 2.2 ns after osc_en, at tt and ff
   at -40 °C and at ff with R and C at 1.2. At 2 ps every start deck stalled at 17.99 ns, where the
   reference's falling edge at 18 ns begins, 6 ns before the ring starts (4 of 4, and 3 of 3 after the
   decks started from the preset), so 2 ps is no choice for the decks with the reference driver as they
   are. From the preset (commits 6c38552 and e5433de, schematic) the counts are:

   ==================  ========  ====  ===  =======  ===============
   Step control        Deck      Runs  Ran  Stalled  CPU a run (s)
   ==================  ========  ====  ===  =======  ===============
   4 ps                loop      10    5    5        66
   4 ps, chgtol=1e-16  start     10    10   0        136
   4 ps, chgtol=1e-16  loop      10    10   0        140
   4 ps, chgtol=1e-16  standby   10    10   0        142
   4 ps, chgtol=1e-16  wake      10    10   0        325
   ==================  ========  ====  ===  =======  ===============

   The loop deck at 4 ps stalled at ss -40 °C too, the loop bench's own corner, at 24.03 ns on the edge
   of osc_en itself, and the other four within 1.8 ns after it. chgtol=1e-16 at 4 ps is therefore the
   setting of every deck in which the ring starts from the cut state, the loop deck included, and it
   about doubles their CPU in these windows (140 against 66 s for the loop deck's first 40 ns). Counted
   runs are single draws at each point and no more than that.

Standby power with the cut
   The standby bench at tt gives 21.50 µW (budget 50 µW) with the weak stage and the decks from the
   preset, at 4 ps with the default chgtol (signoff sim, commit 6c38552, schematic). Its windows after the
   entry into standby fall from 47.4 µW in the first to 21.2 µW in the eighth, and the awake core draws
   2048 µW at 5.01539 GHz. The bench's runs took 592 s of CPU (block runs 178 s, droop 34 s, standby
   deck 380 s). ss and ff were not run here.

Why the cut stays out
   The loop deck wakes the ring from the cut too, when the logic raises osc_en, so it needs chgtol=1e-16
   as well. The loop's 144 cycles at that setting were not run. An earlier sign-off run of the 170-cycle
   loop at chgtol=1e-16 used 82 minutes of CPU without finishing, against about 1600 s for the whole loop
   transient now, so a loop bench with the cut would take well over an hour a corner and CI far more than
   its time. The cut therefore stays out, and standby_power stays pending with 21.50 µW reached at tt
   (standby bench, commit 6c38552). The three tries of this round were the weak stage alone at 4 ps (5 of 10
   loop decks stalled), 2 ps (every start deck stalled at 17.99 ns) and chgtol=1e-16 at 4 ps (no stall in
   40 runs, at a CPU that sign-off can't give the loop). What would let it in is a wake that the default
   step control survives, or a loop deck whose ring is already running when it starts, which the logic's
   start sequence does not give.

Operating point with the duty-sized buffer
   With the buffer chain sized for the duty (5/2, 8/7 and 24/20 fins), the loop bench at ss stopped in its
   start deck with no operating point: dynamic gmin, true gmin and source stepping failed after
   singular-matrix warnings at the ring's band-capacitor and the detector's capacitor nodes (loop bench,
   ss, commit 8e27021). The same deck with the former buffer found it, and so did it
   with the new buffer once its disabled chain was seeded at its parked levels (y and c3 high, c2 and
   clk_out low) by a .nodeset, converging in the first gmin stepping. The loop deck behaves the other way:
   it finds its operating point at tt, ss and ff without the node sets and none at ss with them, even with
   the former buffer (operating-point runs of the decks of the 20-cycle loop bench at the three corners).
   So only the start deck takes them. The whole core's operating point hangs on such details, which is why
   the start from the preset was built (loop_operating_point on the pending list).

   Counted afterwards, each deck of the clean-clone sign-off run of commit b31bb9e was run to its operating
   point alone (a 0.2 ns transient) at 11 conditions: tt at 25, -40 and 125 °C, ss and ff at -40 and
   125 °C with their own passives, and ss with R and C at -20 % and ff with +20 % at both temperatures,
   each with its corner's preset vctrl and supply. The loop deck found its operating point in 11 of 11.
   The start deck with the node sets found it in 10 of 11 and failed at ss with R and C at -20 % and
   -40 °C, the case of the review. Without them it also found it in 10 of 11 and failed at ss -40 °C with
   R and C at +20 %, the sign-off corner. So the node sets move the failure from a sign-off corner to a
   crossing that CI does not run, and cure nothing. These are single runs at each condition, deterministic
   for a given deck, and each failure is "Transient op failed, timestep too small" after gmin and source
   stepping.

Model comparison at ss with the present filter
   With C1 at 11 pF and R at 11.5 kΩ the loop is better damped, and at ss the transistor response
   overshoots its settled mean by only 5.21 ps after the 100 ps start (4.15 ps in the model). The settling
   time ends when the error stays within 5 ps of the settled mean, so at ss it hangs on whether the
   overshoot just passes that band: 105.7 ns on transistors against 58.3 ns in the model, 44.86 % apart,
   inside the 50 % bound and outside the 20 % stretch (clean-clone sign-off run of commit b31bb9e). At tt
   and ff, with 14.3 and 26.7 ps of overshoot, they agree within 5.64 and 4.03 %. The comparison was not
   changed for this, because its rows are the specification's, and the figure is recorded here as a
   margin that a small change of the loop can use up.

Standby cut, fifth attempt
--------------------------

This attempt is not in the design. It was made on a branch from the circuits of commit 4114a4d, before
the buffer chain was sized for the duty cycle. The branch's commits (its circuits, the counting script's
changes and doc/wake_counts.rst of its runs) were lost with the session that made them and are not in the
history, so its circuits stand only as described here, and "branch" in the tables below stands for
that branch.

Where the decks stall after the wake
   The loop deck was counted again at the ten conditions of "Wake counts", with the circuit of commit
   4114a4d at 4 ps and the default chgtol. The presets are those of that count (range, band and vctrl to
   0.1 mV), with the bias levels from one ring run at each. Four of ten stalled, and we repeated each of
   them with every node saved. The stalls are of two kinds.

   The first is the wake edge. At ss -40 °C, the loop bench's own corner, the run stopped at 24.034 ns,
   inside the 10 ps ramp on which the logic raises osc_en, cp_en and buf_en together, about 15 ps after the
   reference's rising edge. ngspice had cut the step to 0.4 ps at the start of the ramp and grown it back
   to 3.2 ps. osc_en drove the gate of stage 1's 160-fin enable device directly, and its edge lifted en_mid
   from 0.68 to 0.79 V, 125 mV above vdd, while bot1 rose by sharing charge with ring1. The output buffer's
   footer node and the pump's enable nodes moved in the same steps. A copy of the cells with the cut's
   devices tied to their running levels ran the same deck past the edge.

   The second is the ring's output chain. At tt -40 °C (25.008 ns), ff -40 °C (25.553 ns) and ff with R and
   C at 1.2 at -40 °C (25.750 ns) the runs stopped 1.0 to 1.7 ns after osc_en, with the ring running. Each
   stopped in the step after osc, tapb and oscb had moved by 0.3 to 0.45 V within one step, as oscb began
   to rise. oscb drives the output buffer's 20 fF coupling capacitor, whose far side (xin) is a small gate
   node, so xin follows oscb step for step. Before the ring starts oscb sits low, so the first rises lift
   xin to 1.07 to 1.17 V, up to 0.43 V above vdd, and the coupling takes about 2 ns to settle. This is the
   stall of attempt 4 under "Step control off under the default chgtol". It does not come from the cut,
   because the copy without the cut stalled the same way at tt -40 °C (25.564 ns).

Ring released after the bias
   en now drives only the ring's enable inverter. The stage parks and stage 1's enable devices (Nen_p and
   Nen_n) follow bias_on through two more inverters of one fin each (run_b and run), so the ring stays
   parked while vp and vn come to their running levels, and its release is a soft edge on a gate that no
   source drives. In the ff -40 °C loop deck vp was near its running level 200 ps after osc_en, run crossed
   mid-rail at 310 ps, and ring1 then fell at full current. en_mid and bot1 no longer moved at the edge of
   osc_en. The ring starts about as late as before, since it waited for vn then as well (ring1 first fell
   about 300 ps after osc_en in the tt -40 °C run of commit 4114a4d).

   The ss -40 °C loop deck now runs. The three loop decks that stalled (tt, ff and ff with R and C at 1.2,
   all at -40 °C) did so 1.0 to 1.5 ns after osc_en, and the two that we repeated with every node saved
   stopped in the output chain as above. The standby bench at tt, however, stopped at 24.030 ns on the edge
   of osc_en (signoff sim, on the branch). There the largest steps were the
   output buffer's footer node (0.30 V in one step as buf_en rose) and the pump's enable nodes, while the
   ring's en_b moved by 47 mV.

Two-fin outb driver
   To soften the edge that xin follows, the ring's last output inverter (outb) went from eight fins to two,
   on top of the release. Two of ten loop decks stalled: ff -40 °C at 24.436 ns, on the ring's first edge,
   and ff with R and C at 1.2 at -40 °C at 25.043 ns. tapb then fell by 0.44 to 0.59 V in one step, because
   it drives four fins of gate instead of sixteen, and oscb still moved 0.28 V in one step with xin again
   up to 1.17 V. The stall only moved along the chain, and the driver went back to eight fins.

Enable buffers for the pump and the output buffer
   cp_en and buf_en now reach the pump and the output buffer through local inverter pairs in the core, on
   top of the release: one fin then four for the pump, whose enable drives 43 fins of gate, and one fin
   then one for the buffer's footer. Their edges are then gate-driven and come a few tens of ps after
   osc_en's, as an enable from the logic would reach a block on the chip. This circuit was counted in every
   deck. No run stopped at the edge of osc_en, and each of the six wake decks that got as far as the wake
   from standby ran through it. The 15 stalls are all of the output chain's kind, 1.0 to 3.4 ns after
   osc_en, at four conditions only (tt, ff and ff with R and C at 1.2 at -40 °C, and ff with R and C at 1.2
   at 125 °C). The wake decks that stalled did so at their first start, at the same time points as the
   standby decks. The four repeated with every node saved (the loop deck at tt -40 °C and ff with R and C
   at 1.2 at 125 °C, the start deck at ff -40 °C and the standby deck at tt -40 °C) all stopped in the step
   in which tapb fell and oscb began to rise (by 0.11 to 0.45 V in that step), with xin following.

Counts
   The table gives the counts at 4 ps with the default chgtol (`make wake-counts` on the branch,
   schematic). CPU a run is over every run, and a stalled run ends early. The counting script and the
   report of the fourth attempt's runs are in the history at commit 4114a4d, and the earlier counts are in
   the table under "Step control of the decks that wake the ring".

   ==================================================  =======  ====  ===  =======  =============  =======
   Circuit                                             Deck     Runs  Ran  Stalled  CPU a run (s)  Commit
   ==================================================  =======  ====  ===  =======  =============  =======
   weak wake edge                                      loop     10    6    4        52             4114a4d
   release after the bias                              loop     10    7    3        45             branch
   release after the bias, two-fin outb driver         loop     10    8    2        51             branch
   release after the bias, buffered cp_en and buf_en   start    10    7    3        50             branch
   release after the bias, buffered cp_en and buf_en   loop     10    6    4        48             branch
   release after the bias, buffered cp_en and buf_en   standby  10    6    4        56             branch
   release after the bias, buffered cp_en and buf_en   wake     10    6    4        111            branch
   ==================================================  =======  ====  ===  =======  =============  =======

   The loop decks that ran took 52 to 62 s each on average for a circuit, against 140 s with chgtol=1e-16
   in "Step control of the decks that wake the ring". Counted runs are single draws, and a change of the
   circuit moves every stall of the output chain's kind, so 2, 3 and 4 of ten are one count and not a
   trend. What the counts do show is the kind of stall. Once the wake edge was off the logic's ramp, no run
   stopped at the wake.

Ring wake testbench with the release
   The ring wake testbench at tt, band 33 and 2 ps (on the branch, with the ring of the release after the
   bias, schematic) gives, for ranges 00 to 11, against the ring of commit 4114a4d run the same way:

   ==========================  ==============================  ==============================
   Figure                      Release after the bias          Weak wake edge
   ==========================  ==============================  ==============================
   Turn-on (ps)                233, 245, 264, 274              235, 246, 264, 274
   nbias kick (µV)             -0.1, 0.6, -0.2, -11.0          -0.1, 0.6, -0.2, -10.9
   Start against running (%)   -0.002, -0.010, -0.025, -0.034  -0.003, -0.013, -0.035, -0.050
   Running ring (GHz)          3.08214, 4.24810, 5.52121,      3.08049, 4.24955, 5.52159,
                               6.31273                         6.30985
   ==========================  ==============================  ==============================

   The kick is unchanged, and the first cycles come closer to the running ring, because the ring now starts
   on a settled bias. The running ring moves by +0.054, -0.034, -0.007 and +0.046 %. We did not trace this.
   A likely cause is run, which a one-fin inverter now holds and which ripples by about 60 mV while the
   ring runs (loop deck, ff -40 °C). The shift is about a millivolt of vctrl and far below a band step, and
   the band search sees it, since the block runs use the same ring. The largest supply current in the 3 ns
   after en is at most 0.15 % above the running ring's own peak. At ss -40 °C and ff 125 °C, with each
   corner's R and C, the same testbench (on the branch) gives turn-on times of 302 to 350 ps and 174 to
   204 ps, within 2 ps of the table under "Cut switches on a weak stage", and the same kicks to 0.1 µV
   (-18.2 to -46.5 µV and 34.2 to 61.4 µV). The start against running is -0.002 to -0.027 % at ss and
   -0.003 to -0.033 % at ff, and the supply peak at most 0.39 % above the running ring's.

Standby power with the release and the enable buffers
   The standby bench at tt gives 21.5053 µW (budget 50 µW, signoff sim on the branch, schematic). The
   windows after the entry into standby fall from 60.1 µW in the first (47.4 µW with the weak stage alone)
   to 21.2 µW in the eighth, and the awake core draws 2045.4 µW at 5.0087 GHz. The runs took 470 s of CPU
   (block runs 127 s, droop 23 s, standby deck 320 s). ss and ff were not run.

What is left
   The candidate is the release after the bias with the buffered enables. No run with it
   stopped at the wake edge, in any deck or at any condition counted, and that includes the ss -40 °C loop
   deck, which stopped there before this attempt and again in its first count. The stalls that remain are
   in the ring's output chain and the output buffer's coupled input at 4 ps, and a change of the wake does
   not reach them. We tried one more thing in a copy of the output buffer only, a one-fin device that parks
   xin at vss while en is low. The loop decks at tt -40 °C and ff with R and C at 1.2 at 125 °C then ran,
   and those at ff -40 °C (24.643 ns) and ff with R and C at 1.2 at -40 °C (24.442 ns) stalled earlier, on
   early falling edges of osc. Parking xin moves the stall and does not remove it. In attempt 4 the stall
   went away with the coupling capacitor replaced by 10 ohm, so the fix belongs with the output buffer.
   Until then, these decks have run at the four conditions above only with chgtol=1e-16 (with the weak wake
   edge, under "Step control of the decks that wake the ring").

Standby cut, sixth attempt
--------------------------

This attempt is not in the design. Its circuits, the counting script and doc/wake_counts.rst of its runs
are in the history on the branch merged at commit 5c5a2bf, without their changes.

The fifth attempt rebuilt
   The cut with the weak stage, the release after the bias and the buffered enables of the fifth attempt
   were built again on the present circuits, with the loop filter's new R and C1 and the buffer chain
   skewed for duty (commit 651306a). The standby bench at tt gives 21.5154 µW (signoff sim, schematic),
   with the windows after the entry falling from 59.9 to 21.2 µW and the awake core at 2051.6 µW. Three
   of the ten loop decks stalled, as before in the ring's first edges at -40 °C (tt at 25.13 ns on
   xvco.en_b, ff at 24.64 ns on xvco.vp, and ff with R and C at 1.2 at 25.85 ns).

Series resistor ahead of the coupling
   A 20 kΩ resistor (scaled with res_scale) now sits in series with the output buffer's 20 fF coupling
   capacitor, so each edge of oscb reaches xin over about 20 ps instead of within one step (commit
   9415ffc). In a screen of the buffer alone it raised the output duty by up to a point at ss 125 °C,
   where one seed reached 53.03 %, so the third stage's nmos went from 7 fins to 5, which pulls the duty
   down about three times as much at ss as at ff (commit e3f3002). With both, the buffer bench at ff gives
   48.005 % at -40 °C and 49.96 % at 125 °C as its lowest and highest seeds (signoff sim, commit e3f3002,
   schematic), against 48.03 and 49.96 % now. The standby bench at tt gives 21.5169 µW (same commit), and the awake
   core draws 2050.1 µW at 5.0082 GHz.

Counts
   The table gives the counts at 4 ps with the default chgtol, each deck cut at 40 ns with osc_en at
   24.007 ns (make wake-counts on the branch, ten conditions, schematic).

   ==============================  =====  ====  ===  =======  ==========  =============  =======
   Circuit                         Deck   Runs  Ran  Stalled  No OP       CPU a run (s)  Commit
   ==============================  =====  ====  ===  =======  ==========  =============  =======
   fifth attempt rebuilt           loop   10    7    3        0           69             651306a
   20 kΩ series resistor           loop   10    9    1        0           64             9415ffc
   resistor, 5-fin stage-3 nmos    loop   10    10   0        0           62             e3f3002
   resistor, 5-fin stage-3 nmos    start  10    9    0        1           57             e3f3002
   ==============================  =====  ====  ===  =======  ==========  =============  =======

   The one stall of 9415ffc came at ff -40 °C on nbias, 30 ps after osc_en and before the ring starts. The
   start deck of e3f3002 at ff -40 °C found no operating point. Neither was traced. These are the first
   counts in which no loop deck stalled in the ring's first edges, but they are single draws of ten. Ring
   block runs from the cut at 4 ps still stalled at ff -40 °C with the buffer's coupling replaced by 10 ohm,
   so part of that corner's stall lies in the ring's output chain itself.

What is left
   The buffer bench at tt and ss (where the screen put the highest seed at 51.5 %) and the buffer fault with
   the new sizes were not run, the standby and wake decks were not counted, and the start deck must find
   its operating point at ff -40 °C before the loop bench can carry the cut. After that the cut changes
   every bench's circuit, so the sign-off, wire-load and crossing runs must all be made again.

Standby cut, seventh attempt
----------------------------

This attempt put the cut in the design. It carries the sixth attempt's circuits onto the main line
(commit 2fbeec6) and parks the output buffer's first stage while the buffer is disabled (commit eccaede).

Where the start deck lost its operating point
   At ff -40 °C the start deck of commit e3f3002 failed in gmin and source stepping and then in the
   transient's operating point, with every node at NaN. Run to its operating point alone it failed at
   -40.0 °C only, of 14 temperatures from -44 to -30 °C, so Newton diverged on its way to a solution that
   exists. Without the deck's node sets it converged, and there y and xin sat at 0.638 V and foot at
   0.571 V with en low, held only by leakage, while the node sets put y at vdd, a level that nothing in the
   circuit held.

Parked buffer input
   A one-fin pmos with its gate on en now holds y, and xin through Rf, at vdd while the buffer is disabled,
   the level that the chain and the node sets already assumed. Enabled, it is off and adds one fin of drain
   to y. The start deck at ff -40 °C then finds its operating point, and run to its operating point alone it
   did so at 13 temperatures from -45 to -35 °C. Without the buffer's node sets the parked circuit still
   lost its operating point at ff -40 °C (9 of 10 conditions converged), and parking the ring's en_mid as
   well made it worse (5 of 14 failed), so the node sets stay and the core's operating point still depends
   on its starting guess.

Counts
   The counts are at 4 ps with the default chgtol, each deck cut as in doc/wake_counts.rst (make
   wake-counts, ten conditions, schematic). No run stalled, so there is no stall time or node to record.
   The decks ran with other simulations sharing the machine, so their CPU is higher than the sixth
   attempt's.

   ==========  =======  ====  ===  =======  =====  =============
   Commit      Deck     Runs  Ran  Stalled  No OP  CPU a run (s)
   ==========  =======  ====  ===  =======  =====  =============
   e3f3002     start    10    9    0        1      57
   eccaede     start    10    10   0        0      86
   eccaede     standby  10    10   0        0      87
   eccaede     wake     10    10   0        0      196
   eccaede     loop     10    10   0        0      104
   ==========  =======  ====  ===  =======  =====  =============

Bench runs before the merge
   At commit eccaede (signoff sim, schematic) the buffer bench gives 48.487 and 50.758 % at tt and 48.949
   and 51.557 % at ss as its lowest and highest seeds. The standby bench gives 15.0689 µW at ss and
   96.2912 µW at ff (125 °C), where the stretch row at every corner is missed. The loop bench at ff meets
   every row, with a static phase error of 13.404 ps, 3.0581 mW, and a model comparison of 6.6 % in
   settling and 18.49 % at the peak. The standby bench at tt and the buffer bench at ff were not run on
   this commit before the merge, and the buffer fault can only run in a whole sign-off run.

Sign-off run with the cut
   The cut went into the design at merge commit 4971d43. In the clean-clone CI run of commit 338f31b
   (schematic) the core draws 21.49 µW in standby at tt, 15.07 µW at ss and 96.29 µW at ff, every loop
   locks (static phase errors of 12.67, 12.41 and 13.40 ps, 2.047 mW at tt), the output duty runs from
   48.01 to 51.56 % over the seeds, and the buffer fault is caught at 40.93 %. The ring in the loop now
   settles further from its preset, 0.082, 0.111 and 0.050 % at tt, ss and ff against 0.009, 0.040 and
   0.044 % before (release run of commit 815062e). We did not trace why. At ss the response then stays
   within 0.14 ps of its settled mean after the 100 ps start, under the comparison's 1 ps floor, so the
   model is not compared there, as under "Model not compared at tt", and model_settling_bound and
   model_peak_bound are pending. At tt the overshoot fell from 14.3 to 2.2 ps and the peak comparison rose
   from 17.3 to 42.9 % against the 50 % bound. A first run of the same circuits, with other simulations
   sharing the machine, lost the osc bench at ff -40 °C to its 20-minute time-out; run alone it gives
   2.196 GHz, 14.07 GHz and 116.9 % (signoff sim, commit fa300b7).

Wake run with the cut
   make wake-run at tt with the cut (commit fa300b7, schematic, 2981 s of CPU) pumps no stale pulse: up and
   down stay low from the pump's bias to the first compared edge, and there the net pulse is 266.0 ps
   against an error of 264.7 ps. The first error is larger than before the cut (76.8 ps), because the ring
   now starts a few hundred picoseconds after osc_en, once its bias is up. The error falls through zero by
   edge 10 and its mean over edges 11 to 20 is -41.2 ps, and vctrl at edge 20 is 0.2 mV below its level
   before the first edge, so the run's check on the direction of the correction fails. A frequency error of
   the ring after the wake would give both, but that was not traced. A first run of the same target,
   sharing the machine with a CI run, stopped at its 5400 s limit on the wake deck.

Crossings and doubled wires
---------------------------

The block benches were run once at the five crossings of the specification's ranges that the sign-off
corners leave out, and every bench at every corner with its wire loads doubled (doc/crossings.rst and
doc/wire_margins.rst). These are the failures those runs found.

Slow band at ff with R and C at +20 %
   At ff, 0.735 V and 125 °C with R and C at +20 % the osc bench failed on one of its 24 ring runs, range
   00 and band 63 at vmid, whose sixteenth rise never came (signoff sim, commit e5506fe). The resistors
   at +20 % cut the bias's currents, and the ring runs at 1.50 GHz there. A band that misses its cycles is
   rerun once, but the rerun was sized for 2 GHz, although the block runs accept any ring above 1 GHz. The
   rerun is now long enough for 1 GHz (19 ns), and the bench gives 1.50 GHz, 10.14 GHz and 167.3 % for the
   range ends and the least overlap there (signoff sim, commit cef0a66, schematic). Only a rerun takes the
   longer stop, so the runs at the sign-off corners are unchanged.

Ring range at ss with R and C at -20 %
   At ss, 0.665 V and -40 °C with R and C at -20 % the osc bench misses two rows (signoff sim, commit
   e5506fe, schematic). The low end, range 00 and band 63 at vmid, runs at 3.0161 GHz against at most
   3.0, and bands 1 and 2 of range 11 leave a gap of 12.8 % of their step (at least 20 % overlap wanted).
   The bias's currents follow the resistors, so at this crossing the ring runs about 45 % faster than at
   the ss corner at -40 °C with R and C at +20 %, where the low end is about 2.07 GHz.
   Range 11 then spans 12.7 to 14.4 GHz over bands 0 to 4. There the stages are hardly starved, the tuning
   moves f by only 2.4 % over the window while a band step is 2.7 %, and band 2 ends at 13.69 GHz where
   band 1 starts at 13.74 GHz. Range 10 keeps 25.6 % and ranges 00 and 01 keep 100 % or more. Mending
   either needs a circuit change, such as a band set with more capacitance at the top codes or a range 00
   current further below range 01, with every bench run again. That was not done in this round, and the
   case stands in signoff/pending as osc_passives_low_crossing.

   On the present ring (the junction terms, the 40-fin band step and no fixed load) the same crossing
   gives 3.6088 GHz at the low end, missed by 0.61 GHz, and 133.19 % of least overlap, now met, between
   bands 0 and 1 of range 11, with 10.05 GHz at the high end (osc bench, signoff sim, commit 115ddb0,
   schematic). We expect the rise comes from the mend for the junctions, which took the fixed load off
   every node, but that was not separated by a run.

Loop at ss with the wires doubled
   The loop bench at ss with wire_scale 2 stopped in its start deck, where the transient's initial
   timepoint failed at node ref_a after the operating point (signoff sim, commit e5506fe, 698 s of CPU).
   From the preset (LOOP_START=preset) it stopped as well, in the start placement: a 100 ps start needs a
   wait of 17.6 ps from the release to the taken ring edge, against 30.0 to 230.3 ps that the placement
   allows, so the fixed part of the start error is 82.4 ps and the shortest wait gives 112.4 ps (761 s of
   CPU). Why that part grows with the loads doubled was not traced. So the closed loop on
   transistors has no figures at ss with doubled wires. The operating-point failure is one more case of
   loop_operating_point on the pending list.

Ring range at the low-passive crossing, first attempt
   This attempt is not in the design. Its circuits are in the history on the branch merged at commit
   29b42b7, without their changes. Range 00 now runs at 0.575 of 640 µA instead of 0.7 (base 184 fins,
   range0 136), and the ring's fixed load on each node is switched in with range1, so ranges 00 and 01 run
   without it. That gave 2.688 GHz at the low end and 22.1 % overlap (range 11, bands 3 and 4) at the
   crossing (osc bench, signoff sim, commit c52fe7e, schematic), too little margin, because range 11 is
   hardly starved there. A second tuning pair of 6 fins and 3 kΩ, switched in with range1, widens the
   tuning of ranges 10 and 11 by about 1.7 times. With it the crossing gives 81.5 % (commit e51ccf2), and
   every oscillator row held at tt, ss and ff, but the top of range 11 at ss with doubled wires fell to
   6.605 GHz. With the range load cut to 20 code steps (commit 74f3dc6) the crossing gives 2.730 GHz,
   10.35 GHz and 76.75 % (range 01, bands 3 and 4), ss gives 1.884 and 7.884 GHz and 130.0 % at worst
   (7.835 GHz doubled), and ff 2.012 and 9.659 GHz and 212.4 % (osc bench, schematic). The osc bench at tt
   was run on e51ccf2 only (1.880 and 7.307 GHz, 187.6 %).

   The change moves the loop's gain, and that was not run. Ring runs at tt put the 5 GHz band about four
   codes higher, with Kvco about 2 % up at the same frequency. At ff with R and C at +20 % the search keeps
   range 11 for 5 GHz, where the second pair raises Kvco by up to about 1.75 times, and the model bench
   there gives 13.14 MHz of bandwidth (release run of commit 815062e) against at most 15 MHz now, so this candidate probably fails that
   row. The pump's range ratios (0.7, 1.0, 1.4, 1.7) no longer follow the ring's (0.575, 1.0, 1.275, 1.7).
   A second attempt should widen range 11's tuning without raising its gain where the loop uses it, or
   change the pump's range ratios with it, and then run the model bench at both passive crossings.

Ring range at the low-passive crossing, second attempt
   This attempt is not in the design. Its circuits are in the history on the branch merged at commit
   26876b5, without their changes. It keeps the first attempt's ring (range 00 at 0.575 of 640 µA, the
   range load and the second tuning pair on range1) and gives the pump range currents of 0.7, 1.0, 0.8 and
   0.9 units instead of 0.7, 1.0, 1.4 and 1.7, so that Icp·Kvco at 5 GHz stays near the present ring's
   (commit 784eaf5). At ss, 0.665 V, -40 °C with R and C at -20 % the osc bench gives 2.730 GHz, 10.35 GHz
   and 76.8 % (signoff sim, schematic), and it met every oscillator row at tt and ff. At ss the run at
   125 °C stopped at its initial time point (node xbias.nand_mid), so that corner has no figures at
   125 °C. The model bench keeps range 11, band 16 at ff with R and C at +20 % and gives 13.17 MHz and
   59.2° at -40 °C and 11.83 MHz and 60.6° at 125 °C (Kvco 3.48 and 2.99 GHz/V, Icp 24.0 and 24.8 µA). At
   ss with R and C at -20 % it keeps range 00, band 23 or 24 and gives 8.76 MHz and 63.8° at -40 °C and
   8.26 MHz and 63.4° at 125 °C. With range 11's pump current at 1.0 unit instead of 0.9 the ff crossing
   at -40 °C gave 14.34 MHz and 57.9° (commit b1c8451).

   The range load moves the band search. With it, tt and ff keep range 10 and ss keeps range 11, where
   Kvco is 1.78 GHz/V at -40 °C and 1.44 GHz/V at 125 °C, so range 11 spans 1.44 to 3.48 GHz/V over the
   corners. From the loop gains of the search runs and the filter values that the model bench printed,
   model/transfer.py gives 5.22 MHz at ss at 125 °C (7.92 MHz now) and 6.36 MHz at ss. That is arithmetic
   and not a bench run, but no range-11 pump current meets both 6 MHz there and 15 MHz at ff with R and C
   at +20 %. The model, loop, pump, standby and buffer benches were not run on this candidate. A third
   attempt has to keep that spread down, for example with a range load that leaves the search at ss where
   it is now, or a tuning element whose share of f does not follow the starve current.

Ring noise deck at tt, 0.665 V and -40 °C
   The model bench at tt, 0.665 V and -40 °C stopped in its ring noise deck (signoff sim of commit 937d54c,
   the crossing tt_cold_low). The deck runs sixteen noise analyses, one for each bias point of the ring's
   cycle, and each operating point starts from the one before. At point 7 Newton went to nan in its first
   steps (a singular matrix at osc and vdd), and dynamic gmin, true gmin and source stepping all started
   from that state and failed, at node xvco.en_b. The ring is enabled in this deck, so en_b is low, and the
   deck now gives it as a node set. With it the same deck ran all sixteen points in 4.7 s of CPU, against
   21 s and a stop without it, and the model bench at that crossing passed (signoff sim, commit 115ddb0,
   schematic). The same decks of the release run of commit 0e1186b, at tt, ss and ff and at 125 °C at tt
   and ss, rerun with the node set, gave spectra within 9e-10 of their own at every point, so the sign-off
   figures do not move (our own runs of those decks).

Offset runs at ss with the wires doubled
   The loop bench at ss with wire_scale 2 stopped in its offset run of seed 20, at the initial time point
   with node xbias.xswitched.en_b, after dynamic gmin, true gmin and source stepping had failed (signoff
   sim, commit 937d54c, 1697 s of CPU). The same hint as in the ring noise deck, en_b of the enabled bias
   set low, let that deck converge (20 s of CPU) and left seed 1 at ss with the stated loads at the same
   charge, 1.73202e-16 C. The bench with the hint in every offset run then stopped at seed 15, which had
   converged without it, in the same way (signoff sim of a trial commit that is not in the history). The
   pump bench's one-edge runs of seed 3 at ss, 0.665 V and -40 °C with R and C at -20 % failed the same way
   without the hint and converged with it (signoff sim, commits 115ddb0 and that trial). So neither start
   serves every seed.

   An offset or one-edge run whose operating point fails now runs once more with the hint, and a failure
   of both stops the bench (``loop.run_offset_deck``, which prints NAME_op_retried = 1 for each retry).
   Only a failed run is retried, so the runs at the sign-off corners, none of which failed, are unchanged.
   With it the loop bench at ss with doubled wires retried seed 20 alone and met every row: static phase
   error 17.04 ps, 1.490 mW, settle error 1.98 % and peak error 7.35 % (signoff sim, commit 5f42690,
   1491 s of CPU, schematic). The pump bench at the low-passive crossing retried seed 3's aligned and
   lock runs and gave every figure of the run with the hint in all its runs, -85.26 dBc at worst (signoff
   sim, commit 5f42690).

Reports on the present circuits
   The release run of commit 0e1186b (``signoff run signoff/pll.toml --release`` in a clean clone) ended
   SIGNOFF PASS, spec 32 of 32 in 2036 s and faults 4 of 4 in 1378 s, in 57 min 10 s and 258.3 min of CPU
   with other runs beside it, and its values.csv matches that of the clean-clone CI run of commit 9fc8c7d
   row for row. doc/wire_margins.rst takes its runs at 1 from it (``wire_margins.py adopt``), and its runs
   at 2 from ``signoff sim`` of every bench at tt, ss and ff (commits 937d54c, 115ddb0 and 5f42690, whose
   circuits are those of 9fc8c7d). No row loses its limit with the wires doubled. The largest losses are
   the static phase error (15.79 to 18.74 ps at tt, 14.42 to 17.04 ps at ss, 17.25 to 20.16 ps at ff), the
   reference spur (about 2 dB at each corner) and duty_high at ss and 125 °C (51.86 to 52.58 % against 53
   %). doc/crossings.rst holds every block bench at the five crossings and the loop bench, in its
   sign-off start from an operating point, at the two passive crossings. The loop found its operating
   points there and met every row: at ss, 0.665 V and -40 °C with R and C at -20 % static phase error
   13.54 ps and peak error 7.61 %, and at ff, 0.735 V and 125 °C with R and C at +20 % 18.10 ps and peak
   error 19.83 % against the stretch's 20 % (signoff sim, commit 5f42690, schematic). From the preset
   (LOOP_START=preset) the same crossings locked with 13.62 and 10.18 ps, but that start places no 100 ps
   step, so its model comparison rows are not measured; ``make crossings`` now runs the sign-off start.
   Two rows miss at the crossings: range_low at the low-passive crossing (below), and standby_power, which
   the specification judges at tt, at 86.9 µW in both ff crossings, as at the ff corner.

Exact start and sign-off cost
-----------------------------

Preset from the start run
   The ring's block runs take 2 ps and the loop 4 ps, and the 4 ps step runs the ring slow. Since the
   standby cut went in, nothing else offset that, and the loop settled 0.082, 0.111 and 0.050 % away from
   its preset at tt, ss and ff. That frequency step beside the 100 ps phase step took the overshoot out of
   the response at ss (0.14 ps), so the model could not be compared there. The loop bench now runs its
   start deck twice. The first run, at the block runs' preset, counts the ring from just after the
   divider's release to two reference cycles past the first compared edge, about 60 ring cycles at the
   loop's own step. The preset moves by the frequency error over the block runs' Kvco, and the second run,
   at the moved preset, gives the ring's phase at the release for the placement. The two runs cost 250 to
   299 s of CPU a corner against about 125 s for one.

   The first run found the ring 0.080, 0.117 and 0.048 % slow at tt, ss and ff, moved the preset by 1.61,
   2.66 and 1.01 mV, and the second run put it 0.0011 % slow, 0.0014 % fast and 0.0002 % slow. The
   ring before and after the release ran within 0.0009 % of each other, so the divide-by-2 held in reset
   does not load it differently, which the notes on the preset at ff had suspected. In the loop the
   preset then sat -0.0016, +0.0077 and -0.0018 % from the settled frequency (loop_preset_error_pct, now
   printed with its sign, positive when the preset runs fast), inside the ±0.02 % aim, and the start
   errors were 100.14, 99.50 and 101.80 ps (loop bench, signoff sim of commit 6e820a9 at ss and of commit
   8f1177e at tt and ff, 144 cycles, schematic).

Model compared at every corner
   With the exact start the transistors overshoot by 15.19, 14.00 and 19.89 ps at tt, ss and ff and the
   model by 13.07, 13.21 and 16.97 ps, so peak_error_pct is 13.94, 5.62 and 14.69 %. The settling times
   to 5 ps of the settled mean are 201.6 and 190.6 ns at tt, 213.4 and 229.0 ns at ss and 179.3 and 172.1
   ns at ff, so settle_error_pct is 5.46, 7.28 and 4.00 % (the same runs). The stretch rows of 20 % hold at
   every corner as well. The bench now compares the settling times whatever the overshoot, and only the
   peak comparison needs an overshoot of more than 1 ps.

Criterion later after an exact step
   The preset error used to cancel part of the overshoot. Without it the error after the overshoot decays
   with about the filter zero's time constant, slowest at ss where R and C are 20 % high (zero at 0.85
   MHz). The criterion first held at compared edge 109 at tt and ff and 119 at ss, where the last two
   20-cycle means were still 0.88 ps apart after 130 edges. The loop now runs 153 cycles, the 139 compared
   edges that ss needs with one 20-cycle window of margin, so the static phase error is taken about 1 ps
   nearer its final value than the 14.52 ps that the 144-cycle run gave at ss (12.86 ps at tt and 13.45 ps
   at ff). pll_ctrl's lock rises 64 clean cycles after the first compared edges, about compared edge 69,
   and the criterion needs lock high over both of its windows, so no start brings the first hold much below
   edge 109 and the loop's transient can't be cut far below 125 cycles.

Offset runs of one cycle
   The pump's offset runs took their charge over two settled reference cycles of a 12.6 ns run at 1 ps. In
   the nominal run and the 20 seeds of the loop bench at ss the cycle from 4.5 ns and the cycle from 8.5 ns
   carried the same charge within 0.12 %, under 0.01 ps of offset at 24.3 µA. The offset runs, the pump
   bench's settled run and the model bench's on-time runs then took one settled cycle and stopped at 8.6 ns
   (the on-time runs later went to one edge, told under "One-edge on-time runs"). The loop bench's 21 offset
   runs then cost 374 and 365 s at tt and ff against 486 s at ss with two cycles, and the seed shift stayed
   at 3.02 and 3.27 ps (3.03 and 3.27 ps in the clean-clone CI run of commit 338f31b).

Loop-gain bench
   The passive-crossing rows ran the whole model bench, about 550 to 710 s a point with its noise, kick,
   droop and bias runs, and the filter fault reran the phase-margin row on it at every corner. The
   loop-gain bench (`python3 bench/loop.py loopgain`) makes the same block runs and filter fit and takes
   bandwidth and phase margin from the same transfer, with nothing else. At the ss crossing it gives
   61.81° and 7.12 MHz at -40 °C and 60.21° and 6.25 MHz at 125 °C, the model bench's figures of the
   clean-clone CI run of commit 338f31b, for 122 to 144 s of CPU a point (signoff sim of the bench code of
   commit b48f635, schematic). The filter fault now aims at the low-passive phase-margin row on this bench, two points,
   and is caught there with 29.5° at 125 °C (signoff sim on a patched copy of the same commit).

Oscillator sweep of the present ring
   The oscillator bench's pairs came from a sweep at tt that predated the standby cut's stack switch.
   scripts/osc_sweep.py, the script of make osc-sweep, was run again at tt, ss and ff on the present ring (commit f22b138, 548 runs a corner at
   2 ps, 9840, 10544 and 8702 s of CPU on eight workers, 66 minutes of wall time, doc/osc_sweep.csv). The
   least overlap is range 11 between bands 3 and 4 at every corner (89.3, 49.5 and 92.4 %), then range 11
   bands 1 and 2 (91.5, 53.1 and 93.2 %), range 10 bands 3 and 4 (143.6, 89.9 and 154.6 %), range 01 bands
   3 and 4 (249.1, 165.9 and 276.6 %) and range 00 bands 7 and 8 (368.1, 258.2 and 413.3 %). The least pair
   of each range is already among the bench's six, so the pairs stay. Ranges 00 and 01 keep more than three
   times range 11's overlap, so their pairs could go from the bench without changing its figure, which
   would save four of its 26 runs a point; they were kept, because the bench prints each range's least.
   One run stopped: range 11, band 47 at 0.465 V at ss, with "timestep too small" at the first time point
   (node xbias.xswitched.nand_mid), one of 1644, a case of timestep_stall. A band that misses its last
   counted rise is now rerun only to two periods past that rise, from the time of its first counted rise,
   instead of for a 1 GHz ring (19 ns). The low end at tt took 36.6 s of CPU that way, where a rerun to 19 ns would take about 52 s by the
   rate of its first run (an estimate, not a run).

Sign-off CPU, first attempt
   The clean-clone CI run of commit 7d1b372 took 83 min 33 s on 8 cores and 8.7 hours of CPU. With the
   loop-gain bench, the one-cycle offset and on-time runs, the sized rerun of slow rings, the relock row at
   ff read from ff's own model run and every bench but the loop under nice, and with the two start runs and
   153 loop cycles added, the clean-clone CI run of commit 6fbf664 took 52 min 48 s and 331 min of CPU
   (328.7 min user, 2.7 min sys), SIGNOFF PASS. The spec group took 2303 s and about 17,600 s of the
   benches' own CPU: loop 7145 s, oscillator 3079 s, model 2187 s, standby 1708 s, buffer 1677 s, pump
   995 s, loop-gain 526 s, flow and logic 272 s. The faults took 840 s and about 2150 s, of which the
   buffer fault's six points are 1645 s. That is 5.5 hours against 4, so ci_time stays open.

   What is left is spread over every bench. The loop's three transients are 4534 s, and the criterion
   holds no earlier than about compared edge 109 whatever the start, because pll_ctrl's lock rises about
   edge 69 and must stay high over both 20-cycle windows (told under "Criterion later after an exact
   step"). The logic's band search, 10 to 11 ring runs of 12 to 15 s, is made at each of 24 bench points
   and 8 fault points, about 4300 s. The levers not taken yet are the specification's two-run form for
   the loop (a settling run with the ring and dividers behavioural and ten transistor cycles started in
   lock), which would save about 1000 s a corner, a buffer fault aimed at fewer points, and the
   oscillator pairs of ranges 00 and 01, which keep more than three times range 11's overlap in the sweep.
   A criterion that needs lock high over its last window only would end the loop about 20 cycles sooner,
   but that eases a gate and was not made.

Sign-off CPU, second attempt
   The clean-clone CI run of commit 9fc8c7d passed (SIGNOFF PASS, spec group 32 of 32 in 1692 s, faults 4
   of 4 in 890 s) in 43 min 24 s and 239.9 min of CPU (237.6 min user, 2.2 min sys) on 8 cores with nothing
   else on the machine, against 52 min 48 s and 331 min for commit 6fbf664. The benches printed about
   13,600 s of their own CPU: loop 4550 s (1500 to 1534 s a corner in the two-run form, against 2327 to
   2410 s for the whole loop), buffer 1785 s, standby 1560 s, oscillator 1277 s, model 1228 s, pump 819 s,
   loop-gain 421 s, and the faults 1738 s for the buffer and 225 s for the filter. What cut it: the
   loop's two-run form (about 900 s a corner), the six-period ring block runs (about 30 s a bench point),
   the oscillator bench's pairs of range 11 alone (about 300 s a point), the model bench's kicks two cycles
   apart and one-edge on-time runs (about 180 s a point), five standby windows, shorter one-edge pump runs,
   and the buffer runs at 2 ps. The junction terms and the 10-cycle start added a little everywhere.

   That is inside 4 hours by 0.1 min, which is no margin, and 13 minutes over the 30-minute aim, so
   ci_time stays open. The largest costs left are the buffer bench and its fault (3523 s together, twelve
   points of a band search and 20 seed runs), the loop's offset runs (about 400 s a corner, 21 runs of 8.6
   ns at 1 ps, where the pump bench's one-edge runs of 0.8 ns give the same offsets within 0.05 ps), its
   two start runs (about 320 s a corner) and the standby deck (about 310 s a corner). The loop bench's
   wall time, about 25 minutes with the rest running beside it, sets the sign-off's.

Loop bench in the two-run form
   The whole transistor loop took 2327 to 2410 s of CPU a corner in the clean-clone CI run of commit
   6fbf664, more than the 30 minutes a corner after which the specification lets two runs stand in its
   place. The loop bench now makes those two runs, and `make loop-whole CORNER=X` (LOOP_FORM=whole) still
   runs the whole loop at one corner.

   The settling run is the loop deck with pll_ctrl in d_cosim and every block on transistors but the ring
   and the two dividers, which become one behavioural count of ring cycles (`bench/behavioural.sp`). The
   count runs from the divider's release at the line through the block runs' preset (5 GHz there, Kvco
   from the runs at vmid ± 50 mV), and fb rises each time it passes a multiple of N. The output buffer
   is outside the loop and is left out of this run. A short run with the count cleared to 0 gives its
   first error, and the count held in reset then places the specification's 100 ps step exactly. The run
   gives the criterion, the lock time, the preset error and the model comparison, over the whole loop's
   cycles (153, now 155 with the 10-cycle start).

   The held run is the whole core on transistors, from the exact preset of the two start runs, for ten
   compared edges. It starts in lock, 10 ps from the settling run's lock phase towards ref, so that its
   edges show the correction inside the 25 ps window. The divider's release can't place an error that
   small (its wait to the taken ring edge is at least 30 ps), so the run keeps the start run's release and
   moves the reference from the first compared edge on, later or earlier. Its figures are the count (20 ring edges in each
   fb period), every edge within 25 ps, and a correction of the right sign, taken as the ten errors
   following the settling run's step response towards a lock phase within 25 ps, with at most 2 ps rms
   left. A loop that corrects the wrong way runs away from that shape. locked needs the settling run's
   criterion and all three. The fitted lock phase is the transistors' own, so static_phase_error_ps is its
   magnitude plus the pump's worst seed shift, and power_mw is the held run's mean over its ten cycles.

   The count's first fb edge first came from a tanh of gain 20 behind 1 kΩ and 20 fF, about 60 ps from 20
   to 80 %, and the settling run then locked 28.9 ps early, against 9.8 ps for the whole transistor
   loop. The held run, started from that phase, fitted its own lock phase at -9.93 ps, and the settling
   response overshot by 17.9 ps against the model's 13.4 ps (peak_error_pct 25.4 %; loop bench at tt,
   signoff sim of the two-run bench before the edge was fitted, schematic). The detector's null follows the fb edge, so
   the count's edge is now fitted to the transistor divider's from the exact start run (11.66 ps from 20
   to 80 % at tt), through 100 Ω.

   At tt with the fitted edge (signoff sim of commit 411314f, with the six-period ring
   runs, schematic) the settling run locked at -9.12 ps, the criterion first held at compared edge 109 as in
   the whole loop, the start error was 99.35 ps and the preset error +0.0003 %. The held run started at
   0.71 ps, fitted its lock phase at -8.67 ps with 0.14 ps rms left, and counted 20 ring edges in every fb
   period. The figures against the whole loop at tt in the CI run of commit 6fbf664:

   ======================  ==============  ==========
   Figure                  Two-run form    Whole loop
   ======================  ==============  ==========
   locked                  1               1
   static phase error      11.69 ps        12.80 ps
   power                   2.047 mW        2.047 mW
   overshoot               15.18 ps        15.25 ps
   settle_error_pct        4.41 %          4.92 %
   peak_error_pct          11.92 %         13.70 %
   CPU of the bench        1306 s          2410 s
   ======================  ==============  ==========

   The CPU is the block runs 103 s, the two start runs 266 s, the short and settling runs 37 and 323 s,
   the held run 233 s and the 21 offset runs 344 s. The whole loop was not run again at ss and ff on these
   circuits; its last results are those of the CI run of commit 6fbf664 (locked at every corner, static
   phase errors of 12.80, 14.16 and 13.44 ps, 2.047, 1.464 and 3.058 mW).

Held run's reference moved either way
   In the clean-clone CI run of commit 72e3eae the loop bench at tt stopped before its held run: the
   start run's untouched first error was -322.5 ps, and the bench could only delay the reference, so a
   start 0.8 ps from lock needed a delay of -323.3 ps. The divider's first fb edge after the release can
   fall either side of the compared reference edge, depending on which ring edge the divide-by-2 takes.
   The reference from the first compared edge on now comes up to a quarter period late or early. In the
   CI run of commit 9fc8c7d it came 275.8, 187.6 and 176.1 ps late at tt, ss and ff.

Offset runs' operating point
   With the junction terms the loop bench's offset run of seed 2 at ss stopped in its operating point
   ("timestep too small" at xbias.xswitched.en_b after dynamic gmin, true gmin and source stepping had
   failed; loop bench at ss, signoff sim of commit 8bf2b6b, schematic). The deck went straight to gmin
   stepping (noopiter), because Newton from the initial guess had diverged at some presets at ss -40 °C
   before the junction terms. Counted on the present cells (the bias, detector, pump and filter of
   commit 1dbda8f, the loop bench's offset deck for the nominal run and seeds 1 to 20), gmin stepping
   first failed once in 21 at ss (seed 1), and Newton first converged in 21 of 21 at each of tt, ss and
   ff. The offset runs, and with them the pump bench's one-edge runs and the model bench's on-time runs,
   now take the default order, Newton first with gmin and source stepping behind it.

Buffer duty with the junction terms
   In the clean-clone CI run of commit 72e3eae, the first with the junction terms and the buffer's park at
   Rf's midpoint, the buffer bench gave 48.92 to 53.19 % over its six points, and duty_high missed at ss
   125 °C (seed 15). Every nominal run sat near a point higher than in the run of commit 6fbf664. The third
   stage's nmos is now four fins short of its pmos instead of three, so c3 falls later and the output
   rises later. Rerun outside the bench on the same decks, the nominal duty fell by 0.90 to 1.39 points
   (51.32 to 49.93 % at ss 125 °C, 49.53 to 48.63 % at ff -40 °C), and the buffer bench at ss (signoff sim
   of commit b6edbba at 1 ps, schematic) gives 48.82 to 51.58 % at -40 °C and 48.83 to 51.86 % at 125 °C.

Start deck's operating point with xin parked low
   In the clean-clone CI run of commit 661bc31 the loop bench at ss stopped in its first start run, whose
   operating point failed after gmin and source stepping ("trouble with node ref_a"). The buffer's third
   stage had just gone to four nmos fins, and the park now holds xin at vss while the start deck's node
   sets still named only y, c2, c3 and clk_out. The same deck found its operating point with xin set to
   vss beside them, with no node sets at all, and with the two halves of Rf set as well. With xin set, the
   start runs at the preset and at the exact preset found theirs at ss, and those of tt and ff from the same
   CI run still found theirs (decks of that run, cut to 20 ps, schematic). The node sets now include xin at
   vss. These are single draws at the three corners, not counts over the crossings (see loop_operating_point).

Buffer runs at 2 ps
   The buffer bench's 20 seed runs took 1 ps steps, about 9.5 s of CPU each, and with the planted buffer
   fault they run at twelve points in sign-off. The decks of the nominal run and of seeds 13 and 15 (the
   lowest and highest of most points) at all six points of the clean-clone CI run of commit 72e3eae were
   run again at 2 ps, outside the bench. Their duty agreed with the 1 ps runs within 0.0016 points (51.3189
   and 51.3203 % for the nominal run at ss 125 °C, the largest difference), against 47 and 53 % limits, so
   the buffer runs now take 2 ps. In the clean-clone CI run of commit 9fc8c7d the bench and its planted
   fault made 252 seed and nominal runs at 2 ps, and none stalled.

Ring block runs of six periods
   Every bench point makes pll_ctrl's band search on ring block runs, 10 or 11 of them at 12 to 15 s of
   CPU. Each ran to 6.2 ns with en raised at 1 ns and counted rises 6 to 16, whatever the band's
   frequency. We chose a shorter form by counts of our own ring runs through vco_deck, with every rise
   printed (tt, ss and ff at their own temperatures, schematic, the circuits of commit 6fbf664). The runs
   took the ten search and tuning cases of each corner's loop bench in the clean-clone CI run of that
   commit, and codes 0 to 4 of range 11 at both window ends and both range ends at each corner, 82 runs
   in all with en at 0.2 ns.

   With en at 0.2 ns the 30 search runs gave the CI run's frequencies over rises 6 to 16 to all six
   printed digits, and their first counted rise came at the same time after en to 1 fs, so the stopped
   ring's first nanosecond bought nothing. The divide-by-2 loads alternate edges, so the periods alternate
   by ±0.06 to ±0.12 %, and the ring's start is not over by rise 16 (the two periods from rise 6 run 0.02
   to 0.08 % longer than the mean of rises 6 to 16). An even number of periods therefore gets nearer the
   present count than an odd one, and every shorter count from rise 6 reads slow. The largest
   differences from rises 6 to 16 over the 30 search runs (4.09 to 6.27 GHz) were these.

   ==============  =======  ======================
   Rises counted   Periods  Largest difference (%)
   ==============  =======  ======================
   6 to 10         4        -0.040
   6 to 11         5        -0.051
   6 to 12         6        -0.025
   6 to 13         7        -0.029
   6 to 14         8        -0.010
   ==============  =======  ======================

   We hold the search's count to 0.03 % of rises 6 to 16. A fine count is 1.56 % of 5 GHz, so 0.03 %
   can move a count only for a ring within a fiftieth of a count of its boundary. The preset is already
   0.08 to 0.12 % off the loop's ring before the loop bench's start run takes that out, and rises 6 to 16
   themselves run up to 0.066 % slow of the running ring that the logic counts ("Cut switches on a weak
   stage"). Kvco is the difference of two runs of one band, so the start's share cancels. Rises 6 to 12
   are the shortest count inside 0.03 %, and they moved Kvco from 2.49775 to 2.49588 GHz/V at tt, from
   2.18839 to 2.18772 at ss and from 2.36946 to 2.36820 at ff, under 0.08 %. At range 11 (10.1 to
   14.0 GHz, 27 runs that reached rise 16) the start spans more periods and rises 6 to 12 read 0.043 to
   0.075 % slow. Only the oscillator bench runs there, and its pairs compare adjacent bands at nearly one
   frequency, so their overlaps moved by 0.9 points at most (bands 3 and 4 of range 11 from 89.25 to
   89.43 % at tt, 49.50 to 49.74 % at ss and 92.46 to 91.58 % at ff). The range ends at 2.07 to 2.31 GHz
   agreed within 3 ppm.

   Rise 6 came 7.5 to 8.9 periods after en in the search runs, so rise 12 comes within 15 periods. The run
   now stops 4.4 ns after en, which reaches rise 12 down to 3.4 GHz. The search's slowest trial is band 32
   of the kept range at vmid (4.09 GHz at ss), which sits at least one range step below 5 GHz whatever the
   codes. A slower ring is rerun as before, to two periods past rise 12, so the low range end now takes
   4.6 ns and a rerun to about 9.2 ns, against 6.2 and about 13 ns. None of the 88 runs stalled (the 82
   above, three of the old form and three of the new), nor any of the oscillator bench's 24 at tt below.
   The buffer bench's record keeps its ten cycles from rise 6, which the ring at the preset makes about
   3.7 ns after en.

   A search run at the preset band at vmid took 14.3, 14.1 and 11.6 s of CPU at tt, ss and ff in the old
   form and 10.4, 11.0 and 9.6 s in the new one (3115 against 2315 time points, run side by side on a
   loaded machine). About 2 s of each run is the operating point, which ngspice reaches by dynamic gmin
   stepping and which this change leaves. That is about 30 s a bench point, some 1000 s over the 32
   points (an estimate from these runs, not a sign-off run).

Oscillator pairs of range 11 alone
   The oscillator bench judged six band pairs, the least of each range in the sweep (doc/osc_sweep.csv)
   and two more of range 11. The bench prints only the least overlap of each range, so the overlap of
   every pair in the table below was taken from the frequencies in its ring runs' logs through the
   bench's own overlap function (clean-clone CI run of commit 6fbf664, schematic). Its ss -40 °C and ff
   125 °C points give the sweep's figures exactly, and the tt 25 °C column is from the sweep alone.

   ==========  =====  ======  ======  ======  ======  ======  ======
   Range,      tt     tt      tt      ss      ss      ff      ff
   bands       25 °C  -40 °C  125 °C  -40 °C  125 °C  -40 °C  125 °C
   ==========  =====  ======  ======  ======  ======  ======  ======
   00, 7-8     368.1  327.4   390.2   258.2   345.8   384.9   413.3
   01, 3-4     249.1  230.4   250.2   165.9   198.2   281.2   276.6
   10, 3-4     143.6  136.6   134.9   89.9    93.8    170.2   154.6
   11, 0-1     126.2  136.9   100.4   85.2    59.2    167.1   120.1
   11, 1-2     91.5   95.7    75.4    53.1    40.2    125.8   93.2
   11, 3-4     89.3   89.0    76.4    49.5    42.8    116.9   92.4
   ==========  =====  ======  ======  ======  ======  ======  ======

   Bands 1 and 2 and bands 3 and 4 of range 11 take turns at the least and stay within 8 % of each other.
   Bands 0 and 1 keep at least 1.30 times the least, range 10 at least 1.46 times and ranges 00 and 01
   at least 2.4 times, and in the sweep every other pair keeps at least 1.25 times (range 11, bands 5 and
   6 at ff). The junction areas being added move every band by some per cent. By the period's linear
   growth with the code, a larger fixed load shrinks the steps at codes 0 and 3 alike and moves their
   ratio by a few per cent, far short of the 30 % that would put bands 0 and 1 at the least. The bench therefore judges bands 1 to 2 and 3 to 4 of
   range 11 alone, 10 ring runs a point instead of 24, and prints overlap_range11_pct as the only range
   figure. The range ends stay as they were.

   The oscillator bench at tt (signoff sim of this change, schematic, with the six-period block runs)
   gave 89.34 % at -40 °C and 75.27 % at 125 °C against 88.99 and 75.41 % in the CI run, with the same
   pairs at the least (bands 3 and 4, then bands 1 and 2). f_high moved by -0.06 % and f_low by under
   0.01 %. Its CPU was 154.6 and 146.7 s against 487.2 and 456.8 s, and 45.2 and 42.7 s against 59.3 and
   56.2 s at the doubled-wire points. The sweep should be run again once the junction areas are in, and
   the test of the bench's pairs against it will tell if another pair comes near the least.

Junction areas
--------------

Every device line gives its source and drain junction area and perimeter (ASEJ, ADEJ, PSEJ and PDEJ). The
kit's cards run BSIM-CMG with BULKMOD = 1 and an empty junction section, so the model's own CJS (5e-4
F/m²) and CJSWS (5e-10 F/m) apply, and a device without the terms has no junction capacitance or leakage
at all. A 20 nm gate on the kit's 54 nm gate pitch leaves 34 nm of diffusion between gates, on a fin 7 nm
wide, so we take 238 nm² and 82 nm for each fin's source or drain. The cards' own TFIN is 6.5 nm, which
would make the perimeter 81 nm. Each netlist in spice/ states the two figures as ``fin_area`` and
``fin_perimeter`` in the same ``.param`` line, because signoff builds every cell's netlist from its own file
and keeps no ``.include``. Every term is written from the line's own fins, for example
``adej={224*fin_area}``, and the benches' Python takes the same form from ``pllbench.netlist``.

The inner node of a series stack is one diffusion, so it is counted once. Such a node is no port, reaches
the source or drain of exactly two devices of one type and bulk, and otherwise only gates and capacitors.
The wider device carries the whole diffusion and the other gets 0 on that side, the first listed taking it
when both are as wide (Nbase_top and Nbase_bot of the ring, for example, share base_mid, which Nbase_top
carries). The netlists hold 101 such nodes. ``scripts/junctions.py`` writes the terms by this rule, and
tests/test_junctions.py fails on any device line of spice/, bench/ or a generated deck that lacks them or
does not follow its fins.

The sidewall carries nearly all of it. One nmos_lvt of 100 fins at tt, drain at 0.35 V and gate and source
at 0 V, gave 1.13 fF of drain capacitance at 1 GHz without the terms and 4.85 fF with them (an AC run of
the device alone, outside the benches, schematic), of which the area term is 0.012 fF at zero bias. By the
same 0.037 fF a fin, a ring stage node with its 324 drain fins gains about 12 fF, each starve node (382
fins) about 14 fF and vp about 43 fF (arithmetic, not runs).

The tables compare the first runs on the new netlists (signoff sim of commit c9984e0, schematic) with the
clean-clone CI run of commit 6fbf664, which had no junction terms. The loop, standby, pump, buffer and model
benches were not run on the new netlists in this branch, and neither were the oscillator bench at ss and
ff nor the loop-gain bench at ff.

.. list-table:: Loop-gain bench at ss with R and C at -20 % (schematic)
   :header-rows: 1

   * - Figure
     - -40 °C, 6fbf664
     - -40 °C, c9984e0
     - 125 °C, 6fbf664
     - 125 °C, c9984e0
   * - Kept range and band
     - 00, 24
     - 01, 20
     - 00, 24
     - 01, 16
   * - Ring at vmid (GHz)
     - 5.048
     - 5.053
     - 5.143
     - 5.116
   * - Kvco (GHz/V)
     - 2.405
     - 1.346
     - 2.100
     - 1.088
   * - Icp at code 8 (µA)
     - 26.43
     - 35.01
     - 25.71
     - 28.10
   * - Bandwidth (MHz, 6 to 15)
     - 7.12
     - 5.55
     - 6.25
     - 4.03
   * - Phase margin (°, at least 55)
     - 61.81
     - 58.07
     - 60.21
     - 51.58
   * - Crossover over zero
     - 2.61
     - 2.02
     - 2.31
     - 1.46
   * - CPU of the block runs (s)
     - 143.2
     - 149.6
     - 131.4
     - 128.6

.. list-table:: Oscillator bench at tt (schematic)
   :header-rows: 1

   * - Figure
     - -40 °C, 6fbf664
     - -40 °C, c9984e0
     - 125 °C, 6fbf664
     - 125 °C, c9984e0
   * - Low end (GHz, at most 3.0)
     - 2.118
     - 2.078
     - 2.200
     - 2.124
   * - High end (GHz, at least 6.0)
     - 12.669
     - 7.283
     - 12.133
     - 7.049
   * - High end, wires doubled (GHz)
     - 12.571
     - 7.275
     - 12.039
     - 7.040
   * - Least overlap (%, at least 20)
     - 89.0, range 11 bands 3 and 4
     - 409.2, range 11 bands 0 and 1
     - 75.4, range 11 bands 1 and 2
     - 338.8, range 11 bands 0 and 1
   * - CPU of the ring runs (s)
     - 487.2
     - 417.5
     - 456.8
     - 385.2

The junctions add a fixed capacitance to every ring node, so the ring is slower at every code and its
bands are a smaller share of the node's capacitance. At tt the top end falls to 0.58 of what it was while
the low end moves by 2 to 4 %, and the overlap of neighbouring bands grows about 4.5 times. The pairs that
the oscillator bench reads were chosen from the sweep of the ring without junctions (doc/osc_sweep.csv),
which was not run again. The same ratio at ss 125 °C would leave the top end near 6.3 GHz against the 6.0
GHz floor (arithmetic from the tt runs, not a run). The logic bench's tuning table
(tests/cases/ring_tuning_tt.csv) is also of the ring without junctions, and the junctions' leakage in
standby was not measured.

Loop gain at the slow low-passive crossing with junctions
   With the junction terms the loop-gain bench misses both rows at ss with R and C at -20 %: the bandwidth
   is 5.55 MHz at -40 °C and 4.03 MHz at 125 °C (at least 6), and the phase margin 51.58° at 125 °C (at
   least 55), where it was 7.12 and 6.25 MHz and 60.21° (table above). The range search keeps the highest
   range that is not fast at mid band, and the slower ring is no longer fast on range 01 there, so the search
   keeps range 01 where it kept 00. The stages then run at more current for the same frequency. Kvco
   follows f·gm_t/I, and it falls by 44 and 48 %. The pump's range-01 current makes up only part of that,
   so Icp·Kvco falls by 26 and 43 %, and the crossover moves from 2.31 to 1.46 times the filter's zero at
   125 °C. The same command also ran the two points with R and C at +20
   %, which no row judges at ss. At -40 °C its preset fell at 0.188 V, outside the window of 0.2 V from
   either rail, and the bench stopped. At 125 °C it kept range 11, band 21, with 0.794 GHz/V, 4.19 MHz and
   64.26°.

   The ring was mended for it, as told under "Ring mend for the junctions" below, and both rows meet
   again.

Ring mend for the junctions
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Nearly all of the ring's loss comes from the band capacitors whose bit is low. Without junction terms an
off capacitor's channel had little capacitance to ground besides its switch's overlap, so at ring speed it
followed the ring node (band5_1 swung from 0.36 to 0.88 V at range 11, band 0) and the capacitor carried
almost no charge. The junctions of the capacitor and its switch, three diffusions a fin, now hold the
channel near vdd (0.60 to 0.75 V in the same run), so the capacitor loads the ring node through its gate
overlap at every code where its bit is low. We split the loss with ring runs at tt -40 °C, range 11, band
0 and vmid, with the vco's terms set to zero by group (our own decks made from the osc bench's, netlists of
commit c9984e0, schematic):

.. list-table:: Range 11, band 0 at tt -40 °C by the vco's junction terms (schematic)
   :header-rows: 1

   * - Terms in the vco
     - f (GHz)
   * - None
     - 12.669
   * - Band capacitors, switches and keepers only
     - 7.768
   * - Stage devices only (inverters, starve devices and parks)
     - 11.573
   * - Every other device only
     - 12.668
   * - All
     - 7.283

An AC run of one stage node at 10 GHz gives the same picture in capacitance. The deck holds ring2 with its
drivers and starve devices, the next stage's gates, the node's band cells and its wire, at tt and 27 °C,
and the figure is the mean over the node at 0.05 to 0.65 V (our own deck, schematic). At 1 GHz the keeper
still holds a channel without junctions, so that frequency hides the effect.

.. list-table:: Stage node capacitance at 10 GHz by band code (fF, schematic)
   :header-rows: 1

   * - Netlist
     - Code 0
     - Code 24
     - Code 32
     - Code 63
   * - Without junction terms
     - 78.8
     - 120.7
     - 134.7
     - 187.6
   * - With them (c9984e0)
     - 122.1
     - 152.1
     - not run
     - 200.7
   * - Mended (bf6cb4b)
     - 98.1
     - 124.1
     - 132.8
     - 166.4

The stage devices' drains add 13 fF at every code, and each off capacitor fin adds about 0.010 fF, 30 fF
at code 0. The 368-fin fixed load is worth only about 14 fF (at the 0.038 fF a fin that an on capacitor
adds in the same runs), so taking it down could not give back the centre codes on its own. The mend has three parts:

- The fixed load (Nload_1 to Nload_3) is gone. It was added to keep one code step at the fastest bands of
  range 11 within the tuning's span ("Band overlap at the fastest codes of range 11"), and the off
  capacitors' load now does that.
- The band step is 40 fins instead of 46 (capacitors and switches of 40 to 1280 fins, keepers as they
  were), so that the centre codes have their old capacitance again.
- The tuning resistors are 2.0 kΩ instead of 2.25 kΩ.

We sized the step on the run that decides the range at the slow low-passive crossing. The search keeps
range 00 there only if range 01, band 32 is fast at vmid. At ss with R and C at -20 % and 125 °C that run
gave 5.624 GHz without junction terms (loop-gain bench, commit 6fbf664), 4.501 GHz with them (c9984e0),
5.076 GHz without the fixed load and 5.614 GHz with the 40-fin step as well (our own ring runs, schematic).
A smaller step moves the ends of the band range the other way, so the low end is now 2.52 to 2.78 GHz
and the top end 7.80 to 11.27 GHz (tables below).

The junctions also leave f rising a little less than in proportion to the stage current. At ss with R and
C at -20 % the search then kept range 00 again, at bands 20 and 21, but Kvco was 8.6 % and 8.7 % below its
old value (2.198 and 1.918 GHz/V, loop-gain bench, commit bf6cb4b), which left 6.03 MHz at 125 °C. As a
share of f per volt that is 0.381 at 125 °C against 0.408 before the junctions. Ring runs of the same band
at ss 125 °C without the stage devices' junctions gave 0.403 (2.201 GHz/V at 5.46 GHz), so the loss is in
those junctions. With the resistors at 2.0 kΩ the same band gave 2.020 GHz/V (our own ring runs,
schematic). A smaller resistor raises the fast crossing as well, and at ff with R and C at +20 % and -40
°C the bandwidth rose from 13.19 to 14.19 MHz (bf6cb4b and 4ee48c2), so the two crossings now keep about
5 % each from their limits, where before the junctions they kept 4 % at ss and 13 % at ff.

At ff with R and C at +20 % the search now keeps range 10 where it kept 11. The mended ring matches the
old one at code 32 at ss but is about 10 % faster there at ff (range 11, band 32 at vmid and -40 °C: 5.330
GHz against 4.833 GHz, loop-gain bench, commits 4ee48c2 and 6fbf664), so range 11 is fast at mid band. The
pump's current follows the range, so Icp·Kvco is close to its old value (90.9 against 83.1 µA·GHz/V at
-40 °C).

.. list-table:: Loop-gain bench at ss with R and C at -20 % (schematic)
   :header-rows: 1

   * - Figure
     - -40 °C, 6fbf664
     - -40 °C, c9984e0
     - -40 °C, 4ee48c2
     - 125 °C, 6fbf664
     - 125 °C, c9984e0
     - 125 °C, 4ee48c2
   * - Kept range and band
     - 00, 24
     - 01, 20
     - 00, 20
     - 00, 24
     - 01, 16
     - 00, 21
   * - Ring at vmid (GHz)
     - 5.048
     - 5.053
     - 5.060
     - 5.143
     - 5.116
     - 5.035
   * - Kvco (GHz/V)
     - 2.405
     - 1.346
     - 2.321
     - 2.100
     - 1.088
     - 2.021
   * - Icp at code 8 (µA)
     - 26.43
     - 35.01
     - 26.39
     - 25.71
     - 28.10
     - 26.93
   * - Bandwidth (MHz, 6 to 15)
     - 7.12
     - 5.55
     - 6.90
     - 6.25
     - 4.03
     - 6.29
   * - Phase margin (°, at least 55)
     - 61.81
     - 58.07
     - 61.40
     - 60.21
     - 51.58
     - 60.31
   * - Crossover over zero
     - 2.61
     - 2.02
     - 2.53
     - 2.31
     - 1.46
     - 2.33
   * - CPU of the block runs (s)
     - 143.2
     - 149.6
     - 156.2
     - 131.4
     - 128.6
     - 133.9

.. list-table:: Loop-gain bench at ff with R and C at +20 % (schematic)
   :header-rows: 1

   * - Figure
     - -40 °C, 6fbf664
     - -40 °C, 4ee48c2
     - 125 °C, 6fbf664
     - 125 °C, 4ee48c2
   * - Kept range and band
     - 11, 30
     - 10, 23
     - 11, 31
     - 10, 23
   * - Ring at vmid (GHz)
     - 5.058
     - 5.037
     - 5.058
     - 5.032
   * - Kvco (GHz/V)
     - 1.955
     - 2.536
     - 1.678
     - 2.243
   * - Icp at code 8 (µA)
     - 42.51
     - 35.84
     - 42.73
     - 36.65
   * - Bandwidth (MHz, 6 to 15)
     - 13.09
     - 14.19
     - 11.45
     - 13.01
   * - Phase margin (°, at least 55)
     - 59.29
     - 58.05
     - 61.00
     - 59.30
   * - Crossover over zero
     - 9.43
     - 10.17
     - 8.39
     - 9.43
   * - CPU of the block runs (s)
     - 132.7
     - 149.1
     - 118.2
     - 140.6

The same commands ran the points that no row judges. At ss with R and C at +20 % the search kept range
01, band 13 at both temperatures (8.40 and 7.92 MHz, 63.81° and 64.13°), where at c9984e0 the preset at -40
°C had fallen outside the window. At ff with R and C at -20 % it kept range 01, bands 30 and 32 (12.17 and
10.69 MHz, 65.09° and 64.83°).

.. list-table:: Oscillator bench at tt (schematic)
   :header-rows: 1

   * - Figure
     - -40 °C, 6fbf664
     - -40 °C, 4ee48c2
     - 125 °C, 6fbf664
     - 125 °C, 4ee48c2
   * - Low end (GHz, at most 3.0)
     - 2.118
     - 2.588
     - 2.200
     - 2.629
   * - High end (GHz, at least 6.0)
     - 12.67
     - 9.539
     - 12.13
     - 9.161
   * - High end, wires doubled (GHz, at least 6.0)
     - 12.57
     - 9.525
     - 12.04
     - 9.147
   * - Least overlap (%, at least 20)
     - 89.0, range 11 bands 3 and 4
     - 360.0, range 11 bands 0 and 1
     - 75.4, range 11 bands 1 and 2
     - 300.7, range 11 bands 0 and 1
   * - CPU of the ring runs (s)
     - 487.2
     - 376.3
     - 456.8
     - 344.5

.. list-table:: Oscillator bench at ss (schematic)
   :header-rows: 1

   * - Figure
     - -40 °C, 6fbf664
     - -40 °C, 4ee48c2
     - 125 °C, 6fbf664
     - 125 °C, 4ee48c2
   * - Low end (GHz, at most 3.0)
     - 2.074
     - 2.518
     - 2.139
     - 2.535
   * - High end (GHz, at least 6.0)
     - 11.43
     - 8.163
     - 10.82
     - 7.801
   * - High end, wires doubled (GHz, at least 6.0)
     - 11.32
     - 8.150
     - 10.73
     - 7.788
   * - Least overlap (%, at least 20)
     - 49.5, range 11 bands 3 and 4
     - 302.1, range 11 bands 0 and 1
     - 40.2, range 11 bands 1 and 2
     - 253.6, range 11 bands 0 and 1
   * - CPU of the ring runs (s)
     - 485.0
     - 373.6
     - 432.7
     - 326.6

.. list-table:: Oscillator bench at ff (schematic)
   :header-rows: 1

   * - Figure
     - -40 °C, 6fbf664
     - -40 °C, 4ee48c2
     - 125 °C, 6fbf664
     - 125 °C, 4ee48c2
   * - Low end (GHz, at most 3.0)
     - 2.196
     - 2.696
     - 2.312
     - 2.785
   * - High end (GHz, at least 6.0)
     - 14.07
     - 11.27
     - 13.62
     - 10.86
   * - High end, wires doubled (GHz, at least 6.0)
     - 13.97
     - 11.25
     - 13.53
     - 10.84
   * - Least overlap (%, at least 20)
     - 116.9, range 11 bands 3 and 4
     - 361.3, range 11 bands 0 and 1
     - 92.4, range 11 bands 3 and 4
     - 294.9, range 11 bands 0 and 1
   * - CPU of the ring runs (s)
     - 495.5
     - 371.4
     - 371.1
     - 347.5

The least overlap is now between bands 0 and 1 of range 11 at every corner and temperature, and it is
three to six times what it was. The next pairs are close behind it: at ss 125 °C bands 1 and 2 give 260.6
% and bands 3 and 4 give 279.1 %, and at tt 125 °C 309.1 and 330.2 % (from the block logs of the same
runs). The low end keeps 7 % from its 3.0 GHz limit at ff 125 °C, where it kept 23 %. The top end at ss 125
°C with the wires doubled is 7.79 GHz.

Not run on the mended ring on the branch: the loop, standby, pump, buffer, model and logic benches, the vco
and wake testbenches (so the keeper's settling time with the channel's junctions is not measured), and the
oscillator sweep. After the merge every bench ran in the clean-clone CI run of commit 9fc8c7d (below), the
logic bench's tuning table was made again from the mended ring (commit 21741d8), and make wake-run ran at
tt and 125 °C (commit 1bd2def). The vco testbench's keeper settling and the sweep were not run.

What the junction terms cost each block
   The tables above compare single benches. The sign-off run in the clean-clone CI run of commit
   9fc8c7d, with the junction terms, the mended ring, the pump's offset mend and the buffer's duty mend
   all in, against that of commit 6fbf664 without junction terms (schematic, loop bench and standby
   bench):

   ======================================  ======================  ======================  ======================
   Figure                                  tt                      ss                      ff
   ======================================  ======================  ======================  ======================
   Range and band kept at 5 GHz            01, 24 to 01, 22        01, 20 to 01, 13        01, 28 to 01, 32
   Ring at vmid in that band (GHz)         4.928 to 5.040          5.050 to 5.060          4.985 to 5.030
   Kvco in that band (GHz/V)               2.498 to 2.534          2.188 to 2.147          2.370 to 2.445
   Locked power, buffer included (mW)      2.047 to 2.028          1.464 to 1.474          3.058 to 3.052
   Standby power (µW)                      21.49 to 20.98          15.07 to 14.60          96.29 to 91.09
   Static phase error (ps)                 12.80 to 15.79          14.16 to 14.42          13.44 to 17.25
   ======================================  ======================  ======================  ======================

   With the mend the band search keeps the same range at every corner and a band within eight codes of the
   old one, and Kvco is within 3.2 % of its old value. The locked power moved by under 1 %: the junctions
   add capacitance, but the ring now carries no fixed load, and the power of a ring at 5 GHz follows its
   total switched capacitance. The standby power fell by 2 to 5 %, which was not traced. The static phase
   error grew because the pump's seed shift about doubled (told below). The locked power of commit 6fbf664
   is the whole loop's over its last 20 cycles, and that of commit 9fc8c7d the held run's over its ten,
   both in lock.

Pump offset with the junctions
------------------------------

The junction terms moved the detector and pump's static offset at ss from -6.8 to -17.6 ps, so the
static_phase_error row failed there. We found the cause with the loop bench's pump offset deck at ss (-40
°C, code 8, range 01, vctrl held at 0.305 V, nominal), run on its own with one set of devices at a time
stripped of their terms (our own runs on the circuit of commit 21741d8, schematic, 14 to 18 s of CPU each).
The offset is the charge of one aligned cycle over 24.3 µA.

.. list-table:: Aligned offset at ss by the devices that keep their junction terms (schematic)
   :header-rows: 1

   * - Junction terms
     - Offset (ps)
   * - Everywhere
     - -17.58
   * - Nowhere
     - -6.78
   * - Everywhere but the detector
     - -13.52
   * - Everywhere but the pump
     - -9.11
   * - Everywhere but the pump's source array (psum)
     - -14.32
   * - Everywhere but the steering switches (psum and nsum)
     - -15.91
   * - Everywhere but the code switches or the sink units (nsum)
     - -17.11
   * - Everywhere but the parks, the break or its twin
     - -17.47 or more

The detector's up and dn edges stay within 0.7 ps of each other with and without the terms, so the offset
is in the pump, and mostly on psum. The pmos steering pair had Nupoff on up and Nupon on upb, which follows
up by one inverter. At the start of a pulse the pair broke before it made (up rose 31.7 ps after ref and upb
fell at 39.3 ps), and the source array charged psum in the gap. All of that charge reached vctrl once Nupon
turned on. Without the terms psum rose to 0.634 V in the gap, so the source array left saturation and
delivered less. With its 47 fins of drain and source on psum (about 1.7 fF) psum rose only to 0.547 V and
the source array kept its current. The dn pair makes before it breaks at the start and breaks at the end,
so its gap charge is drawn from dump and never from vctrl. The slower detector edges with the terms widen
the gap and the pulse, which is why the detector's own terms add to the pump's.

Nupoff is now driven by its own inverter of upb (Nupd in the pump's netlist, 4 and 3 fins like the
detector's upb inverter), so the up pair overlaps at the start and breaks at the end, as the dn pair does.
The detector, the parks and the standby state are unchanged, since upd is low whenever up is low. The
inverter at 2 and 1 fins gave -5.44 ps at ss and -9.95 ps at ff (our own deck), no better than 4 and 3.

.. list-table:: Pump bench, signoff sim (schematic)
   :header-rows: 1

   * - Figure
     - ss, 6fbf664
     - ss, 21741d8
     - ss, b64901f
     - tt, 6fbf664
     - tt, b64901f
     - ff, 6fbf664
     - ff, b64901f
   * - static_offset_ps_nominal
     - -6.825
     - -17.579
     - -4.827
     - -6.332
     - -7.620
     - -7.169
     - -9.908
   * - static_offset_ps (worst seed)
     - 9.885
     - 23.691
     - 12.053
     - 9.559
     - 14.670
     - 10.808
     - 16.533
   * - offset_seed_shift_ps
     - 3.059
     - 6.112
     - 7.226
     - 3.227
     - 7.050
     - 3.640
     - 6.625
   * - reset_pulse_ps
     - 33.48
     - 43.75
     - 43.58
     - 29.21
     - 37.24
     - 26.62
     - 33.06
   * - dead_zone_ps
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - spur_dbc (worst seed)
     - -90.80
     - -84.35
     - -89.51
     - -87.31
     - -85.39
     - -84.75
     - -81.77
   * - CPU (s)
     - 349.1
     - 248.7
     - 250.3
     - 337.2
     - 229.5
     - 308.6
     - 217.3

Commit 6fbf664 is the clean-clone CI run without junction terms, 21741d8 has the terms and the old pair,
and b64901f has the mend. The pump bench at tt and ff was not run on 21741d8. Our own deck at ff (125 °C,
vctrl at 0.355 V) gave -16.27 ps before the mend, -9.55 ps after and -5.91 ps without any junction terms.

Two effects of the terms remain. The nominal offset now falls from ss to ff, where before it was flat.
Dump sits above vctrl by the balancing amplifier's offset (38 mV at ss and 83 mV at ff in our deck), and
psum and nsum step by about that much at every switch, so we expect their junction capacitance to move
charge into vctrl, most at ff. That share was not separated by a run. The seed shift also doubled with the terms, from about 3 to 6 to 7 ps, and was already
6.1 ps at ss before the mend. The loop bench was not run on the mend, so the static_phase_error row is not
yet measured again. By the pump bench's nominal offset and seed shift it should come to about 12 ps at ss,
15 ps at tt and 17 ps at ff against its 25 ps. The reset pulse grew with the detector's own terms and the
mend left it where it was (43.75 and 43.58 ps at ss).

The cp testbench at ff with the pump disabled at 125 °C gave the same leakage into vctrl before and after
the mend, 0.075, -0.035 and -0.298 nA at 0.2 V, mid-rail and vdd - 0.2 V, against C1's 0.9 nA. Its
aligned net charge at code 8 and mid-rail fell from 17.75 to 14.08 ps of the pump current, and its idle
power moved from 55.94 to 55.98 µW (our own runs of that testbench, commits 21741d8 and b64901f,
schematic).

Oscillator sweep of the ring with junctions
   scripts/osc_sweep.py (make osc-sweep) was run again at tt, ss and ff on the ring mended for the junction
   terms (commit 937d54c, whose circuits are those of 9fc8c7d, 548 block runs a corner at 2 ps, 7822, 7522
   and 5658 s of CPU, doc/osc_sweep.csv, schematic). Range 00, band 63 at vmid gives 2.597, 2.518 and
   2.785 GHz, and range 11, band 0 gives 9.343, 8.161 and 10.85 GHz. The least overlap is range 11 between
   bands 0 and 1 at every corner (345.7, 302.0 and 295.8 %), then bands 1 and 2 (354.2, 308.5 and 302.5 %)
   and bands 2 and 3 (362.7, 314.4 and 309.2 %); range 10 keeps at least 434.6 %, range 01 728.5 % and
   range 00 1169.8 %. The logic's search kept range 01 with bands 22, 13 and 32, as in the sign-off run.

   The oscillator bench judged bands 0/1, 1/2 and 3/4 of range 11. It now judges 0/1, 1/2 and 2/3, the
   sweep's three least, which also takes two ring runs off each point. The pair that the bench now leaves
   out nearest the least is 4/5 at 1.08 times it at tt and ss and 1.10 times at ff, where the ring before
   the junction terms kept 1.25 times. The overlaps of range 11's low bands lie within 10 % of each other,
   so no short list of pairs keeps well clear of the rest. The bench's test of a 1.2-times clearance
   therefore fails and stands as a listed miss (osc_pair_clearance). Every pair is still more than 14 times
   the 20 % that band_overlap asks.

   One run stopped: range 00, band 54 at 0.465 V at ss, with "timestep too small" at 7.459 ns (node
   vrange1#branch), one of 1644, a case of timestep_stall at a code that no bench of CI runs. The sweep's
   command returned 1 for it. The tuning curves (doc/tuning_curves.png, make tuning-curves) are drawn from
   this sweep.

Sign-off CPU on the final circuits
   The clean-clone CI run of commit 98e108d passed (SIGNOFF PASS, spec group 32 of 32 in 1852 s, faults 4
   of 4 in 1055 s) in 49 min 16 s and 274.7 min of CPU (272.3 min user, 2.4 min sys) on 8 cores with
   nothing else on the machine. Its circuits are those of the run of commit 9fc8c7d, which took 43 min 24 s
   and 239.9 min, and its benches differ only in the oscillator bench's pairs, a node set in the model
   bench's ring noise deck and a rerun of an offset run whose operating point fails, which no run of it
   needed. Its results tables, made again from its values by scripts/datasheet_table.py, are the same as
   those of the release run of commit 0e1186b at every figure.

   The benches printed about 16,330 s of their own CPU: loop 1687, 1709 and 1710 s at tt, ss and ff
   (settling runs 424 to 434 s, held runs 254 to 271 s, start runs 332 to 347 s, offset runs 452 to 458
   s, block runs 155 to 167 s), buffer 2228 s, standby 1557 s, oscillator 1396 s, model 1512 s, pump 825 s,
   loop-gain 569 s, flow 420 s and logic 13 s, and the faults 2087 s for the buffer, 310 s for the filter,
   293 s for the flow and 11 s for the logic. The same decks cost more than in the run of 9fc8c7d: the
   loop bench's block runs, whose decks did not change, took 155 to 167 s against 100 to 105 s, the loop
   bench rose by 12 %, the buffer and model benches and the buffer fault by 20 to 25 % and the loop-gain
   bench and the filter fault by 35 to 38 %, while the standby and pump benches stayed within 1 %. The
   machine's CPU figure for the same work therefore moves by some 15 % from one run to the next, more than
   the margin of the earlier run, and ci_time is missed on both aims. To hold 4 hours with that spread a
   third attempt would have to take about a fifth, some 3300 s, off the benches' CPU. Of the levers named
   under "Sign-off CPU, second attempt", the loop's offset runs cut to one edge would give about 300 s a
   corner by this run's figures, and the buffer bench's share was not estimated. No third attempt was
   made.
