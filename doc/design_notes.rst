Design notes
============

Every failure met while building the blocks and closing the loop, with its cause, its fix and the run that
shows it.

Ring oscillator (vco)
---------------------

Tuning too weak in the first ring
   The first ring (starve devices at the rails, 18-fin switches) tuned 2.4 % of f for a 10 % current change
   and its ranges spanned ×1.55 (vco testbench, tt), because the switches could not pass the starve current
   mid-ramp. The switches are now 160-fin slvt and the starve devices 216 fins at half the current density.
   Starve devices at the outputs loaded the ring nodes (5.0 down to 2.9 GHz, tuning 5 %) and went back to the
   rails.

Single NMOS transconductor dead at the bottom of the window
   At vctrl = 0.2 V a lone NMOS tuning device sits near threshold, its slope 0.45 of mid-window at ss. A
   complementary pair into the master diode keeps the slope within about 20 % across the window.

Tuning resistor sets only part of gm_t
   Each 18 kΩ tuning resistor is about half its side's degeneration, so gm_t is 48 µS against 111 µS for two
   ideal degenerated sides. Loop runs therefore take the loop gain from the measured Kvco.

Floating band capacitor channels
   Band capacitor channels floated while their bit was low (one drifted from 0.134 to 0.172 V), so band 33 ran
   at 5.011 GHz over cycles 10 to 50 and 5.022 GHz over 130 to 170, band 0 drifted 1.5 % (vco testbench, tt),
   and the loop ran faster than the block runs that set its presets. PMOS keepers (4, 2 and 1 fin, the largest
   channel at 90 % of vdd in about 0.3 ns) now hold them at vdd, and bands 0, 33 and 63 agree within
   0.00015 %.

Reference branch noise in the jitter
   With the bias filter mended the ring's tuning and starve lines gave 7.0 ps (model bench, tt), mostly the
   master diode and fixed-current stack, which every stage copies at 13.5 times. That branch and the tuning
   pair now run at eight times the current and fins (resistors at an eighth), giving 2.0 ps from them and
   2.7 ps in total at tt with Kvco unchanged at the same band, but the current with en low rose from 171 to
   1367 µA. Gating the branch with en (in a copy) kicked nbias through the stacks' gate-drain capacitance and
   the settled-frequency check drifted by 0.9 to 1.4 %, so it was dropped.

Time step of ring runs
   Ring runs at a 2 ps or 4 ps maximum step stopped with "timestep too small" once the divide-by-2 switched,
   at a high-impedance gate node (bias line, enable inverter, vctrl), and short detector and pump runs at 4 ps
   at the first clock edge. The step never shrinks during an edge. Relaxed tolerances, gear, KLU, a shunt and
   models without gate and GIDL leakage all still stalled, and with the band channels held the ring still
   stops at the bias's enable inverter, with or without a shunt. The cause was not found. The loop bench's
   ring and pump block runs use 1 ps and the closed loop 4 ps (pump runs at 2 ps move the charge by 11 %
   against 1 ps). A stalled loop fails, because a retry at 2 ps and then 1 ps never fired and would overrun
   the bench. The ring block runs went from 1 ps to the loop's 4 ps with en raised at 1 ns ("Preset off by the
   loop's time step at ff"). At 4 ps (commit 54f48ca) the osc bench at ff -40 °C then lost all 24 ring runs
   with "timestep too small" between 1.05 and 2.08 ns, just after en, 21 at xbias.en_b, and none with
   wire_scale = 2 (lowest band 2.433 GHz). The full sweeps lost 5 of 548 at tt and 42 of 549 at ff 125 °C, all
   within 0.5 ns of en. Over 21 values of vctrl, range 10, band 32 at vmid stalled in 21 at ff -40 °C and 18
   at tt -40 °C at 4 ps, in 9 at 3 ps and 6 with chgtol=1e-16. At 2 ps none of 84 stalled over that case, tt
   -40 °C, ff with R and C +20 % (4 of 21 at 4 ps) and tt range 01, band 32 (20 of 21 at a 5 ps base). ngdebug
   showed NaN at xbias.en_b in one stalled run's operating-point iterations and nothing at its transient
   stall, so NaN iterates are suspected, not shown. The block runs now take 2 ps (10 to 14 s of CPU against
   about 7 s). The loop, start and standby decks keep 4 ps, so the loop's ring runs about 0.1 % slower than
   its preset until the pump pulls it in. This takes back the match of "Preset off by the loop's time step at
   ff", which the model comparison still covers by starting from the measured preset error.

Step control off under the default chgtol
   Ring, pump and loop runs stopped with "timestep too small" at 2, 4 or 5 ps, reported at a bias node (en_b,
   delayed_b, bypass, nbias) or vctrl. ngspice bounds each charge's truncation error by reltol times the
   larger of the charge and chgtol, and the default chgtol of 1e-14 C makes that about 2.5 µA at 4 ps, far
   above the kit's device charge currents, so no step is ever cut (ring block run at tt and 4 ps, 1566 points,
   none rejected). At the stall Newton fails at the full step and every cut down to 5e-24 s (Sparse 1.3 and
   KLU). The node named is only the first to fail the 1 µV test, and with the bias as sources the 5 ps ring
   run at ff, R and C +20 % stalls at the same 1.9075 ns at nbias. Attempt 1 tried vntol=1e-5, reltol=1e-4,
   xmu=0.45, gear, itl4=1000, gmin and pivrel, each still stalling at 4 or 5 ps, and chgtol=1e-15, which
   leaves the estimate idle. Attempt 2, chgtol=1e-18, runs every ring and pump offset case at 1 to 5 ps (tt,
   and ff with R and C +20 %) with the ring at 4 ps within 0.04 % of 1 ps (0.13 % before), but the loop's
   median step falls to about 1.1 ps and the 20-cycle loop at tt takes 951 s against 147 s. Attempt 3,
   trtol=1, costs the loop nothing (150 s) and runs the ff ring with R and C +20 % (range 10, band 31) at
   4 ps. After the ring's standby cut, though, sign-off with it stopped in the ff ring run of range 00, band
   32 at 1.20 ns (which runs with the default setting) and the model bench at ff, R and C +20 % in range 10,
   band 24 at 2.02 ns, and the ss loop deck stopped at 4.03 ns, where the logic's outputs take their reset
   levels, with either setting. chgtol=1e-16 runs that deck (to 60 ns), the ff ring run of range 00, band 32
   (12.9 s against 9.3 s) and every make timestep ring case at 2 to 5 ps, but in sign-off every corner's
   170-cycle loop used 82 minutes of CPU unfinished against the 110-minute limit, and the model bench at ff, R
   and C +20 % still stopped in range 10, band 31 at 0.3175 V (1.78 ns). The benches keep the default chgtol
   and its stalls, and why Newton then fails at every step was not traced.

   Attempt 4 counted stalls, since any circuit change moves one. The ring block run at tt (bias as sources,
   5 ps, 21 vctrl values from 0.30 to 0.40 V) stalled in 20, each in the step after the output driver (oscb)
   rose by 0.1 to 0.4 V within one step. trtol=1, gear, itl4=100, abstol, vntol, reltol at 1e-4 or 3e-3, gmin
   at 1e-10 or 1e-15 and the sparse solver left 16 to 21 of 21 stalled, chgtol=1e-16 left 4, and 4 ps or 3 ps
   none. The stall sits on the output buffer's 20 fF coupling capacitor (none with 10 ohm in its place or
   grounded on both sides, 9 at 5 fF), and the buffer alone, driven through two inverters by a pulse with 8 ps
   edges, never stalled. ngspice's source suggests why no shorter step recovers. After a Newton failure the
   step is cut by 8 and the iteration restarts from the failed iterate, where OSDI devices are evaluated
   (built-in models predict from their own history), so every shorter try starts from the same diverged
   voltages. This fits every count above but was read in the source, not confirmed inside ngspice.

Ring operating point at ss -40 °C
   With band 0, range 11 and vctrl at vmid the ring block run had no operating point at ss -40 °C, even with a
   shunt, because with en high the ring sits at mid-rail where the clocked divide-by-2 has no solution (the
   floating band channels were not the cause). Block runs now start with en low and raise it at 20 ps (1 ns
   with the 4 ps step), which converges with or without a shunt.

Standby current of the ring
   With en low only the first stage stopped, and the ring drew 1367 µA (vco testbench, tt) through the
   reference branch, vn mirror and tuning transconductor. en now parks vp at vdd (vn mirror, tuning pmos and
   starve pmos off) and vn at vss, opens a switch between vp and the stacks that also carries the tuning nmos,
   and parks every stage's top and bottom at the rails (ring1 and ring3 high, ring2 low). The stopped ring
   draws 3.4 µA (vco testbench, tt). The stacks' current follows their drain voltage, so the switch is wide.
   At 128, 512 and 1024 slvt fins it slowed the ring by 0.88, 0.23 and 0.12 % at band 33 (nbias from a source,
   tt). At 1024 fins the ring runs 0.07 to 0.12 % slower at bands 0, 33 and 63, Kvco moves 0.08 %, and the
   ring starts 41 ps later after en because vp comes down from vdd.

Wake kick on nbias
   With the real bias, idle pump and wire loads (range 01, band 33, tt, en rising from the operating point)
   the cut at the stacks' drains kicked nbias up by 0.41 mV, held by the 40 µs filter, and the ring ran about
   0.5 % fast from the first cycles while cycles 10 to 50 and 130 to 170 still agreed within 0.0004 %, so that
   check cannot see such an offset. The stacks' gates hold more charge with the channel at vss than in
   saturation and hand it to nbias as the drains rise (0.33 to 0.66 mV over ranges 00 to 11). A gate capacitor
   per stack on nbias (137, 46 and 96 fins), whose channel falls to vss on the same wake, takes it back. The
   kick is now 0.4, 0.2, -0.5 and -8.7 µV at ranges 00 to 11, and -0.1, 0.6, -0.2 and -11 µV in the ring wake
   testbench (tt, band 33, 2 ps, mean nbias over rises 50 to 80 against standby), where the first cut's
   circuits agree to 0.1 µV and rises 6 to 16 agree with rises 50 to 80 within 0.0003 %.

Gate leakage between standby and running
   With the capacitors' channels at vdd in standby, their gate leakage through the 8 MΩ filter resistor held
   nbias 41 to 92 µV above its running level at tt and 106 to 276 µV at ff 125 °C, which a wake carries into
   the frequency (the stacks alone leak 83 µV the other way at tt). A 700 kΩ divider now holds the channels at
   9/14 of vdd, where the two leakages change about equally. A wake from a long standby runs within 0.023 % of
   the running ring at tt, 0.052 % at ss and 0.037 % at ff, and after 300 ns within 0.005 % (ring wake
   testbench, bands 0, 33 and 63).

Band overlap at the fastest codes of range 11
   With block runs at 2 ps the osc bench's least overlap was 10.5 % at ss -40 °C and 3.8 % at ss 125 °C
   against 20 %, between bands 1 and 2 of range 11 near 15 GHz. The period grows linearly with the code from
   an intercept of about 24.6 steps (range 11, oscillator sweep at tt), so a step moved f by 3.8 % at the
   lowest codes, while the tuning current, equal in every range, falls from 22 % of f at range 00 to about 4 %
   at range 11 (ss 125 °C). A gate capacitor of eight code steps (368 fins) on every ring node brings the step
   to 2.75 % at ss 125 °C with the tuning's share unchanged, because f still follows the range current over
   the total load. The least overlap is now 36.8 % at ss 125 °C and 46.2 % at ss -40 °C (36 and 44 % expected)
   and 71 to 112 % at tt and ff, still at range 11 (osc bench, commit 9503335). Range 11, band 0 runs at 10.9
   to 14.2 GHz at vmid and range 00, band 63 at 2.07 to 2.30 GHz. Kvco at a given range and frequency is
   unchanged, and the band search lands about eight codes lower (range 01, band 24 at tt, 2.51 GHz/V, and
   range 01, band 20 at ss, 2.19 GHz/V). We also weighed a tuning current growing with the range current,
   which would raise Icp·Kvco at the upper ranges by up to 2.4 times, and a smaller bit 0, which widens the
   step from band 1 to band 2 where bit 1 replaces bit 0.

Bias
----

CTAT resistor across the diode
   A resistor across the beta-multiplier diode removed the non-zero operating point (150 kΩ or less) or left
   the current PTAT (2.9 to 5.4 µA from -40 to 125 °C), as Vgs at 4 µA moves only -0.22 mV/K. A separate Vgs/R
   loop on a wide low-density device, summed with a PTAT copy, holds the unit current within ±0.6 % over
   temperature at each process corner (bias testbench).

Enable clamps on the filtered outputs
   Clamps on nbias and pbias leaked through the 4 MΩ filter resistor, pulling the unit current 10.6 % low at
   tt 125 °C. They were removed, and the outputs discharge through the filter when en is low.

Operating point at -40 °C with en low
   The bias operating point converges at -40 °C (SS and TT models) only with rshunt of 1e10 or lower. A node
   set only by leakage is suspected and was not found. The testbench starts with uic.

Bias line noise in the jitter
   The first model bench at tt gave 14.6 ps of jitter, 12.75 ps of it from nbias. The 4 MΩ filter resistor put
   its 4kTR noise (257 nV/√Hz) on nbias below the 160 kHz corner, and the ring moves about 20 times more with
   nbias than with vctrl (64 GHz/V at tt). Above the corner the noise goes as 1/(C√R), so the filter is now
   8 MΩ and 5 pF (about 4 kHz), which leaves 0.5 ps (model bench, tt), and a noiseless resistor in a copy left
   a bias share of 0.09 ps, so the resistor was the whole source. One unit of current then could not charge
   5 pF inside the bypass, and what is left decays over 40 µs. The nbias_raw diode and its feeds are now four
   units and the bypass about 300 ns, so nbias settles within 1 % in 156 ns at tt, 227 ns at ss and 104 ns at
   ff (bias start-up run of the model bench). With the vmid follower's tail on nbias_raw the precharge took
   259 ns, so the tail has its own unit diode.

vmid driver settling and offset
   The first follower settled in 276 ns at ss -40 °C and 0.665 V and sat 4.5 mV above vdd/2 at ff 125 °C and
   0.735 V (bias testbench). At ss -40 °C its lvt pair left the tail 44 mV, so it ran in triode and charged C1
   with about 23 µA, and at 125 °C ota_mirror sat about 75 mV above vmid, which the short devices turned into
   offset. Each branch now stacks slvt over lvt to keep the lvt device saturated, the 1:3 mirror sources three
   tails into C1 while vmid is low, and the tail went from 28 to 24 fins to hold the draw at tt (71.9 against
   72.7 µA). vmid settles within 144 ns and sits within 1.05 mV of vdd/2 at tt, ss and ff, -40 and 125 °C,
   0.665 and 0.735 V (bias testbench), unit current and nbias unchanged to the fifth digit. The steps on the
   way (follower alone, ideal unit current) each missed. An slvt pair gave 202 ns at ss -40 °C and 228 ns at
   ss 125 °C (0.665 V) and 4.9 mV at ff 125 °C, the 1:3 ratio 135 ns but 7.7 mV (the lighter diode raised
   ota_mirror further), stacked lvt loads 3.4 mV, a stacked slvt pair and slvt over lvt in the mirror alone
   2.4 mV, and an ideal mirror 1.9 mV, which put the rest in the pair. Fewer mirror fins moved the offset at
   ff 125 °C from +2.5 mV (8 fins) to -1.2 mV (4 fins), too steep to centre over the corners.

Bias testbench stalls at the en edge
   With trap and default step control the bias testbench stops with "timestep too small" 7 to 15 ps after en
   rises (en_in), with the old follower at ss -40 °C and 0.665 V, with the new one at ss 125 °C and 0.665 V,
   tt 125 °C and 0.735 V, and ss 125 °C and ff -40 and 25 °C at 0.70 V. gear, a slower en edge and en high
   from the start each stopped at another corner, and itl4, gmin and rshunt did not help. chgtol=1e-16 ran
   every corner tried and matches the default exactly at ss -40 °C, and the stalled corners' figures are from
   it.

Bias start-up time from the en edge
   t_bias_ns counted the first crossing of 3.6 µA anywhere from a fixed 20.02 ns and printed junk (-45 ns,
   7424 ns) where the current crossed before en or never reached the level. It now counts from en's crossing
   of vdd/2 to 90 % of the final unit current, because that settles at 3.25 µA at ss -40 °C and 4.9 µA at ff,
   and a stalled run stops before this meas. It gives 140.8 ns at tt and 210.4 ns at ss -40 °C (bias
   testbench, 10 ps step, commit c878429).

Bias testbench ran twice
   In batch mode the transient ran from the control block and again after it. The block now ends with quit, so
   a run takes about 85 s of CPU instead of 152 s at tt.

vmid follower in standby (out with the standby cut)
   The follower's 55 µA tail ran whenever the bias did, though only the closed clamp needs it. In the standby
   cut it runs only while clamp and the bias's en are both high, and while it is off the divider holds vmid
   through a pass gate. Tail, reference-side midpoint and diode top park at vdd, and the stack midpoints and
   out_top at vss (out_top and fb_mid at vdd leaked the slvt devices beside vmid into it and held it 33 mV
   above vdd/2). vmid then sat 0.73 mV above vdd/2, the bias drew 24.1 µA with the follower off and 71.4 µA
   on, and C1 from 0 V came within 2 mV of vmid 101.6 ns after the clamp closed (vmid follower testbench, tt,
   commit f262be5).

Loop filter (lpf)
-----------------

Hold switch leakage
   An nmos_lvt hold switch leaks 4.3 nA per fin at 125 °C, so it is rvt. Its DC leakage is still 3.4 nA for
   16 fins at 20 mV, but C1 settles back within the 0.9 nA budget over 20 µs as the bottom plate returns
   toward 0 V.

Pump leakage on vctrl in standby
   A 20 nA pull-down on vctrl for 20 µs at ff 125 °C drags C1's floating bottom plate to -43 mV, the hold
   switch conducts backwards, and C1 loses 49.5 mV (filter testbench). The pump measures 10 to 12 nA with en
   low at ff 125 °C. This is open (design review, second review, case 16).

Detector (pfd)
--------------

Flags at 50 ps
   A latch writable for the whole window with an ideal-capacitor delay flagged at 50 ps at tt but beyond
   160 ps at ss 125 °C. A short write window from about 70 ps after the edge, loaded with MOS gates, flags at
   80 to 100 ps at tt, ss -40 °C and ff 125 °C, 100 to 120 ps at ss 125 °C and 60 to 80 ps at ff -40 °C
   (detector testbench, 20 ps steps, before the last resize of the reset NAND, not repeated).

Window latch never flipped
   The output port loaded the latch node and the window was too short, so the node peaked at 0.19 to 0.35 V. A
   separate output inverter, lvt pull-downs and a longer window fixed it.

Reset chain of three inverters
   A NAND and three inverters first gave a 53 ps reset pulse at tt. A NAND and one inverter gave 26 to 45 ps
   over the corners with no dead zone at 50 ps and 150 ps offsets, but a chain (later of up and dn to rint) of
   about 17 ps (17.3 ps at ss 125 °C) against the 30 ps planned. The flip-flop still needs 27.7 ps after rint
   at ss 125 °C, so chain delay goes straight into the pulse. Attempt 1, a NAND and three inverters on the
   same flip-flops, gave a 30.5 ps chain and 58.3 ps pulse at ss 125 °C. Attempt 2 made up and dn NORs of the
   flip-flop and rint so rint ends the pulse in one stage, but the 3-fin last inverter, now also driving the
   NORs, made a slow edge, a 36.7 ps chain and a 51.4 ps pulse. Attempt 3, kept, tapers the chain 1, 2, 6 fins
   with 6-fin NOR reset devices. rint stays high for the chain's delay after up and dn fall, longer than ux
   and uy take to follow at every corner, so no output pulses twice (detector testbench, before is the
   one-inverter chain).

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

   The chain reaches 30 ps only at ss. Logic delay spreads by 1.74 from ff -40 °C to ss 125 °C and resistor
   into gate capacitance by 1.5 (res_scale), so a 30 ps chain at ff -40 °C would run about 52 ps at ss 125 °C
   and the pulse would pass 50 ps. The pump bench shows no dead zone at tt, ss, ff and ss 125 °C, with the
   gain within 2.7 % of Icp from -2 to 2 ps and 0.93 to 1.14 of Icp from -20 to 20 ps.

One-edge runs of the pump bench
   The loop bench's offset deck (12.6 ns at 1 ps, 22 s of CPU at tt) would take 460 s for 21 runs against the
   bench's 3 minutes. The first edge after the operating point carries the settled charge within 0.1 %
   (2.0833e-16 against 2.0840e-16 and 2.0850e-16 C at tt), so the pump bench runs one edge, first 1.25 ns
   (2.7 s), now 0.8 ns ("Shorter one-edge runs"), and takes the mean current after the pulse for the rest of
   the cycle. Each draw gets an aligned run and one at its charge's offset, between which the lock point and
   the current's fundamental are interpolated. A full offset run per corner checks the nominal against its
   settled cycles (-6.918 against -6.923 ps at tt).

Shorter one-edge runs
   The edge was at 0.3 ns, the pulse window 0.45 ns after it and the leakage over the next 0.5 ns. The pulse
   ends about 0.1 ns after the edge and the current returns to leakage in about 0.3 ns (tt, seed 1, +1.7 nA in
   the 50 ps after the pulse, -0.28 nA from 0.3 to 0.45 ns after the edge, -0.32 nA before the edge). Both
   windows cut to 0.3 ns moved figures by at most 0.004 dB of spur, 0.003 ps of offset and 0.01 µA of gain at
   tt, ss and ff (50 runs a corner, CI waveforms of the clean-clone run of commit 6fbf664, schematic). The
   edge is now at 0.2 ns and a run stops at 0.8 ns. Pump bench at tt (signoff sim, commit 8990671, schematic):

   ===========================  =========  =========
   Figure                       CI run     0.8 ns
   ===========================  =========  =========
   spur_dbc (seed 1)            -87.31     -87.31
   spur_dbc_nominal             -90.84     -90.85
   static_offset_ps (seed 10)   9.559      9.558
   offset_seed_shift_ps         3.227      3.225
   aligned_offset_ps_nominal    -6.230     -6.232
   settled_offset_ps_nominal    -6.234     -6.234
   gain_ua_m2_0                 31.039     31.039
   gain_ua_0_p2                 31.196     31.195
   dead_zone_ps                 0.0        0.0
   edge_runs_cpu_s              170.2      109.4
   ===========================  =========  =========

   All within 0.01 dB, 0.01 ps, 0.01 µV of ripple and 0.01 µA (the tolerance taken), the 50 edge runs 60.8 s
   cheaper, and the nine gain runs still span -20 to 20 ps, so a dead zone would show. ss and ff were not
   rerun, and the bench's check of the one-edge nominal against the settled cycles covers them in sign-off.

Ripple from the pump current
   With vctrl held by a source, ripple is the pump current's fundamental times the filter's impedance at
   250 MHz (AC run). The nominal detector and pump at tt into the filter, fb at the lock offset of -7.072 ps
   for 12 cycles, give 4.965 µV at 250 MHz over cycles 7 to 12 against 4.95 µV from the current.

meas integ on the offset runs (open)
   In the loop bench's offset deck `meas tran charge integ i(vout)` read 3.16429e-16 C at ss with the
   one-inverter reset and 3.16425e-16 C with the three-inverter reset, where a trapezoid over the points gives
   3.1470e-16 and 3.2221e-16 C. The held vctrl's current rings from step to step under trap after each pulse
   (3.1 µA at tt), which a trapezoid cancels, so the pump bench integrates the written current itself. The
   loop bench's static offsets still use meas integ.

Charge pump (cp)
----------------

Separate replica amplifier
   A unit stack has about 18 % current sigma (15 mV per device), so a replica branch could not reach 15 %
   sigma at code 8 without about 30 more devices. The amplifier that holds dump at vctrl instead balances the
   source array to the matched sink array, which cancels random up and down mismatch while both flow.

Lone pulses larger than nominal
   The balancing loop also trims the source in a lone pulse, so a 500 ps up pulse gave 41 µA against 31 µA
   down with a 0.5 pF dump. A 2 pF dump brings it to 6.5 % at tt, code 8. Aligned pulses at lock are
   unaffected but acquisition is, so the loop bench takes Icp from the sink, not the held-up current.

Pump leakage with en low
   With en low the pump leaked 15 to 20 nA into vctrl at 125 °C at code 8 (10 to 12 nA at code 15 at ff)
   against C1's 0.9 nA, because the held detector's dump switches joined psum, dump and nsum into one node
   that the off source array pulled to about 0.69 V, and both output switches leaked at Vgs = 0. In standby
   psum now parks at vss and nsum at vdd, reversing each output switch's gate. A transmission gate opening
   with en breaks the up dump leg so the parks do not short, and an always-on twin in the up leg to vctrl
   keeps psum at one level in both legs (without it the code 8 aligned offset rose by 1.1 ps, with 32 fins by
   0.3 ps, cp testbench, tt). Both gates later moved to the down legs ("Pump start at every wake"). The pump
   leaks 26 to 76 pA at vctrl = 0.2 V, about -30 pA at vdd/2 and -0.18 to -0.30 nA at vdd - 0.2 V (cp
   testbench, 125 °C, code 8, range 01, tt, ss, ff), sink current at the logic's codes unchanged.

Top current of the pump (open)
   Code 15 at range 11 gives 78.1 µA at tt against the 102 µA that N = 24 at the slowest band needs. The
   range-11 reference is 1.60 times range 01, not 1.70, and the sink runs out of headroom (nsum at 0.163 V).
   Wider code switches 0 to 2 and range switch 1 reach 80.5 µA. Wider dn and code switches reach 92.1 µA but
   move code 8 by about 2 % at every corner and double the detector's dn load, so were not made. Before the
   third attempt the cp top testbench (bench/cp_top_tb.sp, sink sampled late in a lone 500 ps dn pulse) gave
   at tt (schematic, pump of commit 815062e) a reference of 1.66 and a unit copy of 1.62 times range 01, as
   the reference legs and feed mirror lose drain voltage while the reference diode takes more current. At
   vdd/2 the 4-fin dn switch dropped 0.19 V and the group-3 switch 0.06 V, so nsum sat at 0.162 V and sk3 at
   0.098 V with the upper unit devices in triode (nsum 0.103 and 0.187 V at 0.2 V and vdd - 0.2 V). The third
   attempt lands a second 4-fin dn pair (from vctrl and dump) on sk3, enabled by AND gates with range1 and
   icp3, so code 8 at range 01 keeps its switches and dn and dnb drive 6 gate fins, not 4. Placed on nsum with
   a second group-3 switch, the pair had raised the aligned offset at code 8 by 0.11 ps at tt, as nsum sits
   about 28 mV lower in a dn pulse than between pulses. A 3 and 3-fin trim leg off the range-0 leg via a
   range1 switch sets the unit copy at 1.87, not 1.70, since the units at code 15 run about 8 % under the
   diode (sk3 at 0.22 V), and code 8 at range 11 goes from 1.53 to 1.88 times code 8 at range 01. Code 15 at
   range 11 reaches 103.3 µA at tt at vdd/2 (91.6 µA at ss), and code 8 at range 01 stays within 0.05 % of its
   old current at tt, ss and ff. The sk3 devices add 0.04 to 0.06 ps of aligned offset at code 8 at vdd/2 and
   up to 0.15 ps at 0.2 V and up to 0.04 points of up/down mismatch, and the vctrl dn device about doubles
   standby leakage at 0.2 V (76 to 143 pA at ff) and adds 1 to 14 pA elsewhere (the largest from -0.298 to
   -0.312 nA at ff). At vdd - 0.2 V the up current stays at 86 µA at tt for lack of headroom and the mismatch
   goes from -8.4 to -20.9 %. The change is not in the design, since it meets 102 µA at tt only, costs offset
   and leakage at code 8, turns on at range 10 too (not measured) and would have moved the circuits of this
   round's sign-off, wire-load and crossing runs. It was made on a branch whose commits were lost with their
   session and are not in the history, so the change stands only as described here. The table gives the cp
   testbench and the cp top testbench, before with the main line's pump (unchanged since commit 815062e) and
   after with the branch's (schematic, code 15 at range 11, vctrl at vdd/2 unless named, standby at 125 °C,
   code 8 at range 01).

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
   With the pfd held the pump current runs through the dump legs, and the amplifier rests dump between a few
   mV below vctrl and 57 mV above (its systematic offset, largest at low codes). The first compared edge
   carries the settled charge only if dump is there. pll_ctrl biases the pump on the wake edge and releases
   the detector the start cycles and a half later. The pump start bench (bench/pump_start.py,
   bench/pump_start_tb.sp) biases on a falling edge, half a cycle short of a wake, holds vctrl, sets fb 85 ps
   late and prints dump and each cycle's charge to the 12th compared edge. Dump is settled if it moved at most
   0.5 mV over the cycle before the first compared edge, as near lock the source array follows dump by about
   2 % of its current per 0.5 mV. The settled edge's level is no reference, as the running pulses move dump by
   up to 1.3 mV. In standby dump rested with nsum, parked at vdd through the on dn dump switch, at 0.577 V at
   ss, and on a wake fell on the sink alone with the source array off, 18.6 mV a cycle at code 5 and range 00.
   At vctrl = 0.2 V it was still 57 mV high and falling 4.9 mV a cycle at the 12th edge, the first edges
   pumped charge of the wrong sign, and half of the design review's eight cases (codes 5 and 12, ranges 00 and
   11, vctrl 0.2 V and vdd - 0.2 V) were unsettled.

   The dump-leg break and its always-on twin moved to the down legs (Nbreak and Nmatch), so in standby dump
   rests with psum near vss (22 mV at ss) and on a wake rises on the source array, which the amplifier can
   drive to 15 times its diode current. Dump crosses vctrl 6 to 28 ns after the bias, latest at vdd - 0.2 V
   with large sinks (0.2 V of source headroom). Near lock the source current comes from the weak side of the
   amplifier's pairs, so the last millivolts settle with a time constant of Cdump × n kT/q over the sink
   current, about 7 ns at code 5, range 00 (each step 0.57 of the last). With 8 start cycles that case at
   0.2 V still rose 1.27 mV a cycle at the first edge, 3.9 % high in charge (pump start bench, ss, commit
   76a6178, schematic, 159 s of CPU), so the start is 10 cycles. Holding dump at vctrl was not taken, since
   with both legs broken half of each 32-fin break would sit at Vgs = 0 across vctrl, and the 8- and 4-fin
   output switches leaked 15 to 20 nA at Vgs = 0 at 125 °C ("Pump leakage with en low"), tens of nA against
   C1's 0.9 nA (estimate, not run).

   Pump start bench, ss, schematic, 153 to 189 s of CPU a case. Before is commit 9f98309 with 8 start cycles,
   after commit 76a6178 with 10. dump - vctrl at the bias was 377.3 and 112.3 mV before, -178.2 and -443.2 mV
   after (vctrl 0.2 V, vdd - 0.2 V). First is dump - vctrl at the first compared edge, Step its move over the
   cycle before, qN the charge of compared edge N.

   ===================  ======  ======  =======  ======  ======  =====  =======  ======  ======
   Code, range, vctrl   First   Step    q12      q1/q12  First   Step   q12      q1/q12  q2/q12
                        before  before  before   before  after   after  after    after   after
                        (mV)    (mV)    (fC)             (mV)    (mV)   (fC)
   ===================  ======  ======  =======  ======  ======  =====  =======  ======  ======
   5, 00, 0.2 V         219.92  -18.64  0.806    -0.107  48.46   0.45   1.085    0.999   1.000
   5, 00, vdd - 0.2 V   38.15   -0.99   1.134    0.937   36.46   0.44   1.140    0.998   0.999
   5, 11, 0.2 V         69.09   -15.68  2.329    0.673   57.02   0.01   2.316    0.984   0.993
   5, 11, vdd - 0.2 V   44.27   -0.03   2.481    0.983   44.65   0.03   2.484    0.984   0.994
   12, 00, 0.2 V        34.10   -22.57  2.413    0.520   10.47   0.10   2.403    0.983   0.992
   12, 00, vdd - 0.2 V  3.56    -0.15   2.428    0.980   3.70    0.13   2.440    0.985   0.994
   12, 11, 0.2 V        20.86   -0.20   4.342    0.987   22.62   0.00   4.235    0.988   0.997
   12, 11, vdd - 0.2 V  -3.25   -0.03   4.843    0.987   0.75    0.02   4.944    0.988   0.996
   ===================  ======  ======  =======  ======  ======  =====  =======  ======  ======

   Every case is now settled at the first compared edge. Where dump had rested, q1 is 1.2 to 1.7 % under q12
   because the pulses move dump, and q2 within 0.8 %. The before q12 at code 5, range 00, 0.2 V is not
   settled. Starts and wakes take 2 cycles (8 ns) more, the loop bench runs 155 cycles for 139 compared edges,
   and pll_ctrl's start counter has 4 bits. Relock was not rerun and should grow by the same 8 ns against the
   500 ns bound (244 ns at ss 125 °C, clean-clone CI run of commit 6fbf664). The running pump's charge at
   85 ps moves by -2.5 % at code 12, range 11, 0.2 V (series gate now in the dn legs) and +2.1 % at vdd -
   0.2 V, where the up legs lost theirs. At code 8, range 01, the pump bench (signoff sim, ss, commit 5abf4ac,
   schematic, 307 s of CPU) moves every seed's offset by 0.15 ps or less and lowers the spur by 1.7 dB, so the
   running pump is no worse at code 8 (against the clean-clone CI run of commit 6fbf664):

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

   In standby the break sits between dnoff (following nsum to vdd) and dump (low with psum), so it leaks
   between the parks, and vctrl meets only the reverse-biased output switches and the always-on gate. Standby
   bench (signoff sim, ss, commit 5abf4ac, schematic, 516 s of CPU) against the clean-clone CI run of commit
   6fbf664:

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

   The extra 0.021 fC over the 20 µs droop run is about 1 pA against C1's 0.9 nA. Standby power no longer
   drifts between windows (14.5666 to 14.5596 µW against 15.63 to 14.80 µW, not traced). In the droop run's
   wake (code 8, range 01, 125 °C) dump stood 78.53 mV over vctrl before the sleep, rested at 33 mV, crossed
   vctrl about 10 ns after the wake and stood 78.40 mV over it at release, 0.13 mV off. Not run: the pump
   start bench at tt and ff, the cp testbench's standby leakage at 125 °C, and the loop, model, loop-gain,
   logic and flow benches on the 10-cycle start (the logic bench's cocotb cases ran in the project's tests).
   With the junction terms and mended ring (commit 1dbda8f, schematic) the eight cases at ss and 10 cycles all
   settled (188 to 192 s of CPU each). Dump moved 0.45 and 0.44 mV over the last cycle at code 5, range 00
   (0.2 V and vdd - 0.2 V) and 0.13 mV or less elsewhere, q1 was 0.981 to 0.997 of the settled charge, and the
   logic bench passed its 34 cases and reset test (signoff sim, same commit).

Dividers and buffer
-------------------

Counter operating point at ss -40 °C
   At ss -39 °C and below the operating point with the Johnson counter gave NaN ("trouble with node rstnb").
   Shunts of 1e11 and 1e12, a smaller gmin, more gmin and source steps and nodesets on the reset nodes all
   fail, and only 1e10 Ω or lower on every node converges. The loop deck carries rshunt = 1e10 (at most
   70 pA a node), which drains about 100 pA from nbias through the 8 MΩ filter (0.8 mV) and slows the ring
   about 0.6 % at tt and 1 % at ss. The ring and pump block runs that set the presets carry it too, because
   with it in the loop deck alone the preset missed by 0.62 % (loop bench, tt).

Counter restart phase
   Restarting from the all-zero count put fb 2.4 ring periods after the releasing reference edge, so the
   first closed loop at tt started 480 ps late. The counter now resets to the count before an fb rise, which
   puts the first compared edge within a ring period of its reference edge (83 ps, loop bench, tt). The
   period stays 2m ring periods for every m (divider testbench, tt).

Buffer duty settling
   The testbench's first duty (47.4 %) was read while the coupling node still settled (2.2 ns time
   constant), so it now measures after 12 ns. In the buffer bench the duty climbs about 0.6 % with a time
   constant near 2.7 ns at ss -40 °C (about 13 ring cycles), so the bench skips 60 cycles, takes two
   10-cycle windows (within 0.005 % of each other so far) and fails a step above 0.05 %.

Buffer chain skew
   Uneven rise and fall delays into 10 fF gave 48.4 % duty at tt (buffer testbench). Wider PMOS in the
   second and fourth stages give 50.5 %.

Buffer bench start with the narrow last PMOS
   With the planted 4-fin last PMOS the buffer bench stopped at tt -40 °C, seed 10, with "timestep too
   small" at 1e-14 s, because dynamic gmin stepping had accepted a diverged iterate (nodes near 1e14 V).
   With 3 or 5 fins it settles at xin = 0.337 V. The bench now starts with the buffer disabled, as pll_ctrl
   does, raises en at 100 ps through an inverter pair and skips 80 cycles (xin starts about 0.3 V off).
   Unfaulted duties move under 0.01 %, and the faulted lowest seed gives 37.69 % (buffer bench, tt -40 °C,
   commit 71ed20b).

Buffer bench on the ring's own waveform
   The buffer bench plays one oscb recording at the loop's 5 GHz preset into 20 buffer-only mismatch runs.
   Its 46.5 to 47.7 % duty becomes 48.4 to 49.1 % through the nominal buffer, below the 50.5 % of the
   testbench's inverter drive. Seeds span 47.49 % at ss -40 °C (0.49 % above duty_low) to 50.53 % at ss
   125 °C. outbuf.sp is kept, since both rows pass and any change reaches the ring's block runs, which carry
   the buffer.

Ring block runs stall at -40 °C at tt and ff
   At tt and ff at -40 °C the buffer bench's first ring block run (range 10, band 32, vctrl at vmid) stops
   with "timestep too small" 0.27 and 0.11 ns after en rises, so duty_low and duty_high have no figure
   there. ss -40 °C and all 125 °C points complete. The planted narrow PMOS moves the stall to range 00,
   band 16 at ff 125 °C. Alone, ff runs with the buffer and divide-by-2 off the ring, and tt with the buffer
   off or its coupling capacitor replaced by 10 ohm. This is the stall of "Step control off under the
   default chgtol", not retried at another step.

Closed loop
-----------

The loop was first closed with the ring and both dividers behavioural (`bench/behavioural.sp`, fitted to the
ring's block runs) and the rest in transistors. The ring and both dividers were then swapped in together.

Static phase error with the wire loads doubled
   Doubling every stated wire load (loop bench, tt, commit 8976015) moves the settled offset from 10.5 to
   15.7 ps, the static phase error from 13.3 to 19.2 ps (limit 25 ps), the divider latency from 42.0 to
   58.3 ps, the pump's nominal offset from -6.7 to -8.9 ps, its seed shift from 2.8 to 3.5 ps and its
   on-time at lock from 39.4 to 48.2 ps. At ff the error reaches 22.45 ps, 2.55 ps inside. Nothing changes
   until layout gives real loads, and near double the detector's ref and fb paths must be matched in load.

Logic delay of 1 ns
   In the first behavioural loop fb was 1 ns late at the first compare, d_cosim's default output delay. The
   model line now sets 5 ps.

Model against transistors at ff
   At the loop's start vctrl first fell about 1 mV for 3 to 5 cycles after cp_en rose although fb was late,
   and the start error grew from 79 to 82 ps (loop bench, tt). The transistors then settled faster than the
   model, which was not tuned to the balancing pump's lone-pulse current.
   Attempt 1, first clean-clone sign-off run: at ff the model settled to 5 ps in 59 ns and the transistors
   in 133 ns (settle_error_pct 55.5 against 50, 15.5 at tt, 7.2 at ss, peaks 83 and 112 ps) after their
   error first grew about 30 ps, with the preset 0.154 % off at ff and 0.076 % at ss.
   Attempt 2, from that run's ff loop.txt: the first two compared edges stepped vctrl down 0.38 and 0.47 mV
   with fb 83 and 89 ps late, and the next two up 1.3 and 5.0 mV. cp_en started the pump's bias on the edge
   that released the detector, so the first up pulses found the source still off while the sink drew.
   Attempt 3, mended: cp_en biases the pump whenever the search or loop runs, pfd_rst alone holds the
   detector, and every start runs 8 ring cycles biased before the divider's release. The pump start bench
   (bench/pump_start_tb.sp, code 8, range 01, fb 85 ps late, vctrl at vdd/2) gives the first compared edge
   0.10 fC at ff and 10.5 fC at ss one cycle after the bias (dump starts near vdd at ff, near 0 V at ss),
   and 4.18 and 2.37 fC after 8, against 4.24 and 2.40 fC settled. The loop bench at ff (signoff sim, run
   folder of this change) settles in 135.6 ns on transistors and 127.5 ns on the model (settle_error_pct
   5.95, peak_error_pct 9.07, start 123.9 ps).

Preset off by the loop's time step at ff
   Attempt 1: the ring ran about 0.3 % faster in the loop than in its block run. The pump loads nbias
   through the 4 MΩ filter resistor (gate leakage), so the block runs now carry the idle pump, and the
   preset still missed by 0.027 % at tt, 0.076 % at ss and 0.154 % at ff.
   Attempt 2, analysis at ff (block runs at a 1 ps maximum step, loop at 4 ps): the ring alone (range 00,
   band 22, vctrl 0.375809 V, 100 cycles from 4 to 24 ns) runs 200.0038 ps at 1 ps and 199.9940 ps at 0.5 ps
   (0.005 %). 250 MHz pump pulses (52 ps down, 40 ps up) move no edge by 1 fs, and pll.sp's wire loads on
   osc, oscb, half, halfb, nbias and vctrl give 4.99988 against 4.99986 GHz. The loop deck to the divider's
   release (C1 at the block preset 0.375847 V, rises 20 to 120) runs 4.99264, 4.99489 and 4.99748 GHz at 4,
   3 and 1 ps and stalls at 2 ps, and trtol changes nothing at 4 ps, since the step never shrinks on an
   edge. A 1 ps block run gives 5.00005 GHz with nbias within 0.01 mV and vctrl within 0.1 mV. The 4 ps step
   thus runs the ring about 0.1 % slow, and the other 0.05 %, seen at 1 ps too, is likely the divide-by-2
   held in reset (not run apart). A preset from the loop deck was dropped, as it checks nothing of the block
   runs.
   Attempt 3, mended: the block runs take the loop's 4 ps step and pll.sp's wire loads. The ff run of range
   00, band 16 then stopped with "timestep too small" at 0.32 ns with en at 20 ps, so the ring starts at
   1 ns (found by trial, not explained), and every search, tuning and preset run at tt, ss and ff completes
   (block runs alone, run folder of this change). At ff band 22 at vmid runs 4.96380 GHz and the preset is
   0.37717 V. Offset runs keep 1 ps (see "Time step of ring runs"). The loop bench (signoff sim, run folder
   of this change, one corner at a time) settles at 0.37794 V against 0.37717 V at ff (0.056 % at
   3.67 GHz/V, settle_error_pct 6.15, peak_error_pct 12.26), 0.33221 against 0.33406 V at tt (0.0945 % at
   2.56 GHz/V) and 0.31620 against 0.31774 V at ss (0.0666 % at 2.16 GHz/V). The remainder, fast at tt and
   ss and slow at ff, was not traced and leaves 0.005 % of margin at tt.

Loop not settled at ss in 160 cycles
   The clean-clone sign-off run of that change did not lock at ss. From a 264 ps start (95 ps before) the
   two 20-cycle means after 160 cycles were -13.27 and -12.04 ps, 1.23 ps apart against 1 ps, still closing
   by a factor of about 0.72 every 10 cycles. The start error is the divider latency plus the ring's phase
   at release, so a preset moves it within a ring period (79 to 264 ps so far). At 200 cycles the same start
   met the criterion at compared edge 153 of 186 (means -11.42 and -11.07 ps), for 1404 s of loop CPU
   against 1156 s (signoff sim, ss, run folder of this change).
   Loop bench wall time: CI took 32.7 to 42.6 minutes with the 21 pump offset runs before the transient, so
   they now run two at a time beside the start run and transient (at most three ngspice runs a corner). From
   the 100 ps start of "Start error not the specification's step" ss meets the criterion at compared edge
   135 (means 0.985 ps apart, closing about 0.15 ps every 5 cycles), so the loop runs 170 cycles, the 149 ss
   needs and one 20-cycle window.

Start error not the specification's step
   The loop bench compared model and transistors from whatever start error the start gave (79 to 264 ps), so
   peak_error_pct measured only the settled offset. Edge 15 is compared first (osc_en on reference edge 6,
   divider released on 14). The divide-by-2 takes the first ring edge at least about 20 ps after release, fb
   rises 49 ps later at ss (42 ps at tt), and the compared edge is a count later, so the error is the ring's
   phase at release plus a fixed offset. The bench now runs a start run at the preset and stretches
   reference cycle 10 to suit. At ss it predicted 264.8 ps unstretched (loop 264.4 ps), and a 164.8 ps
   stretch started the loop at 99.7 ps (tt: 241.5, 141.5 and 99.3 ps). The model is now compared on settling
   time and overshoot (the largest error opposite to the step, from the settled mean), and no overshoot
   fails.
   Start run stalls with PWL controls: PWL controls stopped the start run with "timestep too small" at
   1.006 ns (ring start at 1 ns) and at the release (56.008 ns). The controls now come from a d_source
   through the loop's dac bridges, and every start run since completes at 4 ps at tt and ss.

Range step at the start kicks nbias
   The first start run, with codes held from time 0, predicted 99.5 ps at ss where the loop started at
   264.4 ps, its ring at 200.059 ps against 199.870 ps in the loop. In the loop the codes arrive on the
   first reference edge, and range stepping from 00 to 01 moves nbias from 345.555 to 345.633 mV at ss
   (345.568 mV with range 01 throughout), which the 8 MΩ filter holds, so the ring runs 0.095 % fast. This
   was the whole ss preset error (0.066 %) before the ring's standby cut, and likely the tt remainder. The
   start run now begins from the loop's state. In the chip every range step of the search kicks nbias the
   same way while the ring runs, and this is open.

Sign-off bound by CPU, not by the loop
   In the clean-clone sign-off run of commit 216a0e8 the spec group took 2477 s on 8 cores for about
   17,900 s of bench CPU, so it was bound by CPU, not by the loop at ss (1670 s). Every bench repeated the
   ring's block runs (21 sets where 7 differ), and the model bench ran ff twice (the relock row's ff at
   125 °C is ff's own point). A run store in run_deck (build/spice_runs, keyed by a hash of each deck and
   its inputs) let the model bench's ff point reuse every run of its 125 °C point (131.7 s of block runs,
   279.1 s of model runs, signoff sim, commit 4fdd5ef). The osc bench at doubled wires, of which sign-off
   reads only f_high_ghz, now runs only its two range ends (44.8 and 44.4 s of CPU at tt -40 and 125 °C
   against 300 to 360 s), and OSC_FULL=1 restores its pairs for the wire-margin report. The store was taken
   out again, because a bench's figures must come from its own runs and its CPU figure its cost, and with it
   the pump and buffer benches' block runs and the model bench's 125 °C point at ff printed 0 s. Every bench
   runs its own decks, and the group's CPU rises by the shared runs.

Pump offset run fails at one preset
   With the standby cut the loop bench's offset run of seed 2 at ss failed its operating point at the preset
   0.318358 V (at the bias's en_b) but converged at 9 other presets from 0.3182 to 0.3184 V. Before the cut
   it failed at 0.318360 V (1 of 9), and with the ring's fixed load seed 7 failed at 0.30355 V and the model
   bench's on-time run failed at ss with R and C at -20 % at -40 °C. Newton diverged from the initial guess,
   and every gmin and source stepping failed after it. noopiter (gmin stepping first) converges seed 7 and
   gives the nominal run and seed 6 the same charge within 1e-5 (3.2868e-16 and 3.5227e-16 C). A 1e9 shunt
   converged too but moved nbias 9 mV through the 8 MΩ filter. The offset and on-time runs now take
   noopiter, and seeds 1 to 9 at that preset converge.

Pump noise with the dump node held
   The pump's .noise first ran with both switches on and nothing else, which leaves the balancing amplifier
   without feedback. The source ran 96 to 120 µA against a 31 µA sink, and the pump's jitter (0.58 to
   0.92 ps at tt) followed the dump node's leakage. Dump at vctrl gave 82 µA, since in lock dump sits 57 mV
   above vctrl at tt. The deck now finds that level with both switches off, holds dump there and turns them
   on, and fails if source, sink or their difference is more than 20 % off Icp. At tt the source and sink
   are 31.6 and 30.8 µA, the pump's share 0.80 ps and the total 2.62 ps (model bench, tt, commit 6300d3f).
   The hold keeps the balancing loop out, so the source's and amplifier's noise counts in full, where in
   lock the source follows the sink below that loop's bandwidth, and the figure errs high.

meas integ on the offset runs
   meas integ in the loop bench's offset deck read 3.16429e-16 C at ss with the one-inverter reset and
   3.16425e-16 C with three inverters, where a trapezoid over the same points gives 3.1470e-16 and
   3.2221e-16 C. The offset runs and the model bench's on-time runs now use the pump bench's trapezoid, and
   the loop bench prints the nominal meas figure beside it. At ss with vctrl at vmid the two give -6.493 and
   -6.510 ps, and the seed shift is 3.14 ps (offset runs alone, commit 6300d3f).

Half-written start-up file
   The first clean-clone sign-off run lost the tt loop bench when a pump seed run read the folder's shared
   .spiceinit just after another run truncated it, so it loaded no device models. The file is now written
   whole through a rename, and only when its text changes.

Pump current from a held up level
   Icp taken as the mean of held up and down currents read 83 µA at code 8, so the first loop bench chose
   code 3 and a third of the planned loop gain. Icp is now taken from the sink.

Standby
-------

Standby cut, third attempt
   The ring's standby cut and the vmid follower's enable (see "Standby current of the ring", "Wake kick on
   nbias", "Gate leakage between standby and running" and "vmid follower in standby") brought standby to
   21.2 µW at tt (standby testbench) and 22.3 µW (standby bench, tt). The ss loop deck then stopped with
   "timestep too small" at 4.03 ns, where the logic's outputs reset, and the ff ring run of range 00, band
   32 at 1.20 ns with trtol=1. chgtol=1e-16 ran both but was too slow for sign-off (see "Step control off
   under the default chgtol"), so the cut came out (about 1 mW in standby). With default step control (loop
   bench, ss, 20 cycles, commit 27023cf) the loop deck next failed at its first time point (preset 0.3209 V)
   after singular-matrix warnings at a detector capacitor and two band capacitors and a failed gmin
   stepping.
   The third attempt found the same warnings in the start run, which converges, so they are not the cause.
   The loop deck's operating point converged with the follower on, or off with its tail at vdd and its tail
   stack's midpoint at vss, nodes the old follower left between off devices. It converged with the logic
   played from a file but not under d_cosim, even with every control bridge at 0 V, so the margin is thin
   (why d_cosim matters was not traced). The follower now parks its inner nodes through devices that are on.
   The loop deck then ran 20 cycles at 4 ps at ss (start 100.24 ps) and tt (99.54 ps), and the core drew
   23.1 µW in standby at tt, 17.9 µW at ss and 100.3 µW at ff (standby bench, commit f262be5). With the
   ring's fixed load the clean-clone sign-off run (commit 61f6ecc) stopped in the ff start run with
   "timestep too small" at 24.77 ns, as the ring starts from the cut state, while the deck without the cut
   completed with and without the load. The cut is out again, on the branch standby-cut, and the core draws
   about 1 mW in standby.

Standby testbench start
   The core has no operating point at ss -40 °C without a shunt on every node, which vctrl and C1 can't
   carry (10 GΩ leaks about the 0.9 nA C1 may lose). The standby testbench and bench take none: supplies
   ramp from 0 V with every node at 0 V except vctrl and C1's top plate, at the preset. Stepped supplies or
   2 ns ramps stalled at ss -40 °C and tt, so ramps take 10 ns (bench) or 20 ns (testbench), and pll_ctrl
   waits in reset 250 ns, the bias's start-up time at ss.

Presets of the standby bench carry the shunt
   The presets come from block runs with rshunt=1e10 and the standby bench has none, so the ring starts 0.4
   to 0.7 % fast and is still being pulled in when sleep comes. Standby power does not depend on it.

Maximum step of the standby bench
   A 20 ps step cut the power-up's cost to a fifth (supply power within 0.001 % of 4 ps) but stopped with
   "timestep too small" at 464 ns, as osc_en and cp_en rise, on xpll.nbias with trap and xpll.xbias.bypass
   with gear (standby bench, tt). The bench keeps 4 ps, and the power-up takes about 60 % of its transient.

Droop of C1 in standby
   The droop run holds pump, filter and bias, drives hold and cp_en as pll_ctrl does, floats C1 for 20 µs
   and wakes the start cycles and a half before the detector's release (8.5 here, 10.5 now), at 125 °C at
   every corner from the corner's preset, without a shunt. With the old pump at ff vctrl rose 220 mV, C1's
   bottom plate followed to +207 mV, and vctrl stood 25.5 mV high after the wake (195 fC). With the parked
   pump C1 loses 0.030 to 0.113 mV and vctrl is 0.04 to 0.13 mV low at the release (0.36 to 0.97 fC),
   against a 2 mV budget.

Droop run at a 5 ns step
   The droop run's 1 ns maximum step took about 20,000 steps and 27 to 29 s of CPU a run (200 ps agreed
   within 1 % for five times the CPU). It now takes 5 ns with chgtol=1e-16, which cuts the step at the
   control edges. Against the clean-clone CI run of commit 6fbf664 (model bench at tt and tt 125 °C, signoff
   sim at commit 636db71, standby bench at tt, commit 8990671, schematic):

   ==========================  ===================  ===================  ===================
   Figure                      model, tt            model, tt 125 °C     standby, tt
   ==========================  ===================  ===================  ===================
   droop_c1_mv                 0.07244, 0.07231     0.05556, 0.05611     0.0724, 0.0723
   droop_vctrl_mv              0.08977, 0.08943     0.06937, 0.06979     0.0898, 0.0894
   charge lost (fC)            1.0176, 1.0158       0.7836, 0.7910       1.018, 1.016
   relock_ns                   204, 204             216, 216
   droop_cpu_s                 29.2, 5.4            28.2, 5.6            27.1, 4.6
   ==========================  ===================  ===================  ===================

   Every figure keeps within 1 % (at most 0.0006 mV against the 2 mV budget), relock does not move, and each
   of the model bench's five points and the standby bench's three saves about 23 s.

Standby windows
   The standby bench read eight 5-cycle windows, but in the clean-clone CI run of commit 6fbf664 every
   corner settled on windows 1 and 2 and read window 3 (21.4908, 15.0689 and 96.2912 µW at tt, ss and ff),
   leaving windows 5 to 7 unread. The run now ends after window 4 (one spare) and fails if unsettled. At tt
   windows 0 to 4 and 21.4908 µW are unchanged to the last digit, for 312.2 s of CPU against 403.0 s
   (standby bench, tt, signoff sim at commit 8990671, schematic). ss and ff were not run again.

Buffer park at a wake
   With y and xin parked at vdd, oscb's first rise on a wake lifted xin to 1.029 V (0.33 V above vdd) and y
   fell as en rose, so clk_out gave an edge 32 ps after osc_en, before the ring ran, and 188 crossings in
   the next 20 ns (ring woken from the cut into the buffer, tt and 125 °C, 4 ps step, schematic). The buffer
   now parks y at vdd and xin at vss, with Rf opened by a pass gate, so xin rises from vss to 0.66 V and
   clk_out's first edge comes 24 ps after oscb's first rise (509 ps after osc_en), with 197 crossings.
   Either park draws 0.29 µA in standby.
   With the pass gate next to xin (commit df6b94d) the buffer bench at tt gave 48.98 to 50.81 % at -40 °C
   and 49.40 to 51.39 % at 125 °C (signoff sim, schematic), 0.45 to 0.68 points above the clean-clone CI run
   of commit 6fbf664 (48.49 to 50.13 % and 48.94 to 50.76 %), because the gate rectified xin's swing and
   held its mean 5.9 mV above y's. An nmos switch alone gave 53.59 % and a pmos alone 46.66 % (bench deck
   without mismatch, tt and 125 °C). Rf is now two 50 kΩ halves with the gate between them, where the swings
   of xin and y cancel: 49.65 % at 125 °C and 49.20 % at -40 °C against 49.61 and 49.13 % before the park,
   and ±45 mV on the gate's thresholds moves it 0.02 points, so it carries no mismatch, and the parked
   devices draw no random offset. The buffer bench was not run again on the split. The CI seeds plus the
   nominal shift give about 48.55 to 50.20 % at -40 °C and 48.99 to 50.80 % at 125 °C, an estimate and not a
   run. The planted narrow last pmos still applies.
   In make wake-run (tt and 125 °C, commit 6ad8593, schematic) xin peaks at 0.665 V in the 20 ns after
   osc_en, and clk_out crosses vdd/2 195 times, the first 540 ps after osc_en. Every deck that starts the
   buffer disabled parks xin at vss, but the start and loop decks, whose operating points depend on the
   buffer's node sets (see "Parked buffer input"), and the wake counts were not run on it.

Relock on transistors
   The first make wake-run settled the core at tt for 150 cycles after power-up, slept 12 cycles and woke.
   The net pump pulse at the first compared edge was 82.0 ps against a 78.8 ps error (no stale pulse), and
   the mean over compared edges 11 to 20 was -21.9 ps. A version before it slept after 7 pump cycles, with
   the ring about 0.5 % fast, and the frequency error dominated the wake.
   make wake-run now wakes the core at tt and 125 °C from the state 20 µs of standby leave and runs 500 ns
   from sleep's fall (doc/wake_run.rst). The logic parks into standby four cycles after osc_en as in any
   standby, warm_start aside, and until a cycle into standby switched sources hold vctrl, c1top and c1bot at
   the droop run's levels before its wake edge (vctrl 0.30 mV under the preset, C1 0.056 mV, c1bot at
   -0.24 mV) and nbias at its block-run level. The model bench starts from the same droop run at the pfd's
   release (C1 0.068 mV and vctrl 0.069 mV low) and from the transistors' start error. Relock is the
   compared edge after which the error stays within 20 ps, over at least 16 edges. The run's own start is
   82.6 ps, near the model's best, and --reference-delay 35 (every reference edge from 20 on 35 ps late)
   gives 247.3 ps, near its worst of 257.9 ps (schematic, same circuits, commits 6ad8593 and 1613f4e). Times
   are from sleep's fall.

   =====================  ==========  ==============  ==============  ==============  =======
   Run                    Start (ps)  First error,    Relock edge,    Model edge,     CPU (s)
                                      model (ps)      time (ns)       time (ns)
   =====================  ==========  ==============  ==============  ==============  =======
   own start              82.6        83.8, 82.6      8, 74.0         9, 78.0         1299
   reference 35 ps late   247.3       248.1, 246.7    64, 298.1       41, 206.1       1378
   =====================  ==========  ==============  ==============  ==============  =======

   Both pass against 500 ns with no stale pulse (net pulse within 2 ps of the first error). The model bench
   counts three synchroniser cycles where the run takes two and a half, and its worst start gives 216 ns.
   From the small start they agree within 4 ns (undershoot -18.6 ps, 1.4 ps inside). From the large one the
   transistors take 92 ns longer, because they settle at the static phase error (-12.9 and -13.9 ps over the
   last ten edges) and the model at zero, and the undershoot reaches -42.6 ps at edge 21 and is back inside
   -20 ps only at edge 64. The model's 216 ns is thus about 90 ns optimistic at the worst start, with about
   200 ns of margin on transistors. An earlier direction check misread this undershoot (mean -41.2 ps over
   edges 11 to 20 at tt and 25 °C from 264.7 ps) as a wrong-sign correction. The decks took 1159 and 1229 s
   of CPU for 554 ns, against 2981 s for the first version. ss and ff were not run.
   On the final circuits (junction terms, mended ring, 10-cycle start, pump offset mend; make wake-run of
   commit 1bd2def, schematic, 1270 s of CPU) the run started from 251.0 ps, pumped no stale pulse and stayed
   within 20 ps from compared edge 83, 382.0 ns after sleep's fall, against 218.0 ns for the model. The
   larger static error since the junction terms (-16.2 ps at the last edge shown) slows the undershoot's
   return, so the model is now about 160 ns optimistic at this start, and the relock passes with 118 ns of
   margin. xin reached at most 0.668 V and clk_out crossed vdd/2 195 times in the 20 ns after osc_en, the
   first 554 ps after it.

Phase-domain model
------------------

Kick runs without an operating point at ss
   In the sign-off run of commit 216a0e8 the model bench's unkicked ring run at ss, with en high at the
   ring's mid-rail balance, found no operating point (singular matrix at band capacitors, gmin and source
   stepping failed), with or without a 1e10 shunt. The kick runs now start the ring stopped with en rising
   at 0.2 ns, nine cycles before the first kick, and ss gives 8.19 MHz, 62.4°, 2.85 ps and 3.36 µs (signoff
   sim, commit c295ab3). With the ring's fixed load (range 01, band 20 at ss) the unkicked run failed again
   at ss -40 °C ("trouble with node xbias.en_b", NaN). Operating-point copies converged at one of five vctrl
   from 0.29 to 0.33 V, as with band 30 before the load, so the start was a draw. The kick runs now carry
   the preset block runs' 1e10 shunt, which never failed there, and ss gives 8.26 MHz, 62.37°, 3.00 ps,
   3.37 µs and relock 260 ns at 125 °C (signoff sim, commit 72389a7, loaded ring).

Relock after standby
   The relock model starts at the divider's release with C1 and vctrl low by the droop run's figures and
   takes the worst of 16 starts over one ring period after 70 ps, because the first error is the ring's
   phase at release plus the dividers' latency. relock_ns runs from sleep's fall until the error stays
   within 20 ps. With 8 start cycles the model bench gave 216 ns at tt and 260 ns at ss at 125 °C (ring
   block runs at 4 ps), set by the start phase, not the droop.

Bias start-up run stalled at the enable edge
   The bias start-up transient stopped with "timestep too small" at the enable edge, at 25 °C or 125 °C by
   step and method. It now starts with en high and every other node at 0 V, with gear.

Noise analysis with no AC input
   ngspice's .noise prints nothing when its input source has no ac value, so every noise deck sets one.

Pump on-time from the reset limit
   The pump's .noise was first scaled by the detector's 50 ps reset limit, an assumption and not a run. The
   model bench now runs the detector and pump with aligned edges, as the loop bench's offset runs do, then
   with fb moved by the offset that nulls the charge, and that run's switch on-time scales the pump noise:
   39.4 ps at tt (24.5 ps both on, up 11.7 ps after down), 44.0 ps at tt 125 °C, and 43.2 and 53.2 ps at ss
   with R and C at -20 % at -40 and 125 °C. At tt the pump's share fell from 1.04 to 0.92 ps and the total
   from 2.70 to 2.66 ps (model bench, tt, before the ring's standby cut). One-switch time is counted at the
   noise of both, so the figure errs high.

Kick runs two cycles apart
   The 24 kicks were four ring cycles apart, each shift read more than two cycles later, so each of the two
   runs took 21.8 ns at 1 ps. In the clean-clone CI run of commit 6fbf664 the first edge after a kick
   carried only part of the shift and the second came within a few per cent (an ISF from second edges alone
   has a mean 2.0 to 3.6 % lower at the five model points). The kicks are now two cycles apart and read from
   the edge more than one cycle on, either side, so the residual alternates in sign between kicks, and a run
   lasts 12.2 ns. The ring must be within 2 % of 5 GHz (its preset is within 0.1 %) to leave an edge between
   kicks. On the CI runs' edges this reading moved the ring's free-running noise by at most 0.04 dB at the
   five points.
   ISF mean over the cycle: the kicks step 1/24 of 200 ps while the ring runs 199.9 ps, so four cycles apart
   they spanned just over a cycle (the last at phase 0.901, the first at 0.903, where the ISF is high) and
   the plain mean counted that part twice. Two cycles apart they span 0.98 of a cycle, and the plain mean
   fell from 1.859e-13 to 1.755e-13 s/fC at tt and from 1.632e-13 to 1.498e-13 s/fC at tt 125 °C (model
   bench, commit 636db71, against the CI run of commit 6fbf664), while the ISF over the cycle moved about
   1 %. isf_mean_s_per_fc and isf_rms_s_per_fc are now taken over the ISF interpolated across the cycle, as
   the noise model takes it. The model bench (signoff sim at commit 636db71 for noise, 932b609 for ISF and
   CPU, model on schematic runs) gave these figures against the CI run, its ISF taken the same way:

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

   All keep within 0.5 % of jitter, 0.05 dB of phase noise, 2 % of the ISF mean and 0.5 % of its rms. The
   kick runs take 95.8 and 95.9 s of CPU (kick_runs_cpu_s). model_cpu_s fell 178.9 and 170.3 s with the
   shorter on-time, droop and bias start-up runs, about 105 to 115 s a point of it from the kick runs (an
   estimate, as the CI run printed no kick CPU and load moves CPU by several per cent). ss, ff and ss 125 °C
   were not run again.

One-edge on-time runs
   The on-time runs were two 8.6 ns runs at 1 ps in the offset deck's form, 42 s of CPU a point. They now
   use the pump bench's one-edge form (see "One-edge runs of the pump bench" and "Shorter one-edge runs"):
   an edge at 0.2 ns, the pulse to 0.5 ns and the mean leakage from 0.5 to 0.8 ns for the rest of the cycle.
   Model bench (signoff sim, commit 636db71, schematic) against the clean-clone CI run of commit 6fbf664:

   =======================  ===================  ===================
   Figure                   tt                   tt 125 °C
   =======================  ===================  ===================
   pump_lock_offset_ps      -6.234, -6.232       -8.280, -8.263
   pump_lock_residual_ps    -0.107, -0.100       -0.189, -0.208
   pump_on_time_ps          38.732, 38.745       43.448, 43.433
   pump_both_on_ps          23.733, 23.733       25.693, 25.693
   pump_lock_cpu_s          42.3, 4.5            42.2, 4.7
   =======================  ===================  ===================

   All keep within 0.05 ps, the one-edge agreement the pump bench checks at tt, ss and ff in sign-off, for
   about 37.5 s less a point.

Bias start-up run of 0.45 µs
   The bias start-up run lasted 0.6 µs, and the slowest point (ss 125 °C) settles at 245 ns. Cut to 0.45 µs,
   the CI runs' waveforms move bias_start_ns by at most 0.10 ns (245.268 to 245.168 ns at ss 125 °C) and
   precharge_ns by at most 0.18 ns (212.228 to 212.048 ns), and tt, ff and tt 125 °C not at all (clean-clone
   CI run of commit 6fbf664, schematic). The run now stops at 0.45 µs, and tt and tt 125 °C give 156.422 and
   165.161 ns and cold lock 3.24642 and 3.22316 µs, unchanged (model bench, signoff sim at commit 932b609,
   model on schematic runs), against a 0.2 ns tolerance. It saves about 4 s a point, a quarter of about 15 s
   (estimated from wall time), too little to see in model_cpu_s.

Phase margin at the passive crossing (open)
   At ss with R and C at -20 % the search keeps range 00, so Icp·Kvco rises only from 52.7 to 62.9 µA·GHz/V
   while R·C falls to 0.64 of its ss value. The crossover sits at 2.0 times the filter's zero (4.9 at ss),
   and the model bench gives 7.15 MHz and 56.8° at -40 °C and 6.47 MHz and 55.3° at 125 °C. With C1/C2 = 16,
   58° needs the ratio between 2.17 and 7.83, and the passive spread alone moves it 0.51 to 1.73 at fixed
   Icp·Kvco. Pump code 10 at range 00 gives 59.4° and 58.0° (model bench, code changed in a copy) but takes
   ff, also at range 00, to 14.4 MHz (code 11: 15.8 MHz), so no code keyed on the range meets both, and none
   was changed. A resistor-set tuning transconductance (about half of gm_t now comes from the device) would
   make Icp·Kvco follow 1/R, for about 60.4° and 61.3° at the ends by arithmetic, but changes the ring's
   tuning pair and noise and is not built.

Calibration
-----------

Count hand-over inside the settling wait
   The first search sequence passed each count from the fb_clk domain during the next step's 8 settling
   cycles, but the next code depends on the count. Each step now has its own 8-cycle hand-over slot, so a
   search takes 624 reference cycles (544 ending at band 63) whatever the feedback phase, as the model's
   sequence counts.

Lock one cycle late on a restart
   Lock fell one cycle after the pump stopped on a restart. A restart now acts on the write's own edge.

Co-simulation build
-------------------

Library without a name
   vlnggen names the library from a .v file only, so .sv sources gave an empty name, and the wrapper
   rtl/pll_ctrl_cosim.v now goes first. ngspice parsed the Verilator options unless they followed `--`, and
   vlnggen exits 0 when Verilator fails, so the build checks that the library exists.

Seeds in a deck
   A `.option seed=N` does not change the draw when the corner header, placed first, sets its own seed, so
   mismatch loops set the seed where the header does.

Logic flow
----------

Feedback counter short of 2 GHz at the slow corner
   The kit's adder map made fb_count's increment a ripple of ten HAxp5 half adders, so fb_clk missed its
   500 ps period by 105.5 ps at the slow corner before derate (fmax 1.65 GHz). ABC also got an empty clock
   period from the SDC's first `-period`, which was a Tcl variable. The flow now gives ABC the 500 ps period
   and no adder map.

Setup margin eaten by the derate
   The flow repairs setup to its own margin without the 5 % derate. A 25 ps margin kept 37 ps in its report
   but 11.7 ps in our STA at the slow corner. A 60 ps margin leaves 32.7 ps with the derate for three more
   cells, and hold at the fast corner goes from 28.7 to 24.0 ps.

Feedback clock period and the crossings
   fb_clk is timed at 2 GHz: the fastest code (range 11, band 0) runs 18 GHz at tt, 1.5 GHz after N = 12,
   and we keep a third more for ff, where that code has not run. The clocks are asynchronous groups, because
   only a toggled request and its acknowledge cross, through two flops each, and the count is read once
   acknowledged. rst_n's release in the fb_clk domain is untimed too, which is safe because div_rst_n keeps
   fb_clk stopped in reset.

Passive crossings
-----------------

Phase margin centred over the passive crossings
   The crossover sits at x times the filter's zero, and x follows Icp·Kvco·R²·C1. With 9 pF, 0.5625 pF and
   11 kΩ the crossings put x at 1.80 (ss with R and C at -20 %, 125 °C) and 7.15 (ff with R and C at +20 %,
   -40 °C), and the slow one gave 54.90° and 6.35 MHz (model bench, design review, "Review of the block
   benches, the flow and the standby attempts", case S2). With C1/C2 = 16 the margin is 58° or more only for
   x from 2.17 to 7.83, a span of 3.6 against the crossings' 4.0, so the ratio has to grow.

   Three filters were tried at the crossings. Scaling both capacitors by 1.2 (10.8 and 0.675 pF, 11 kΩ)
   keeps the ratio and only moves the window, so both ends stop near 57° (model bench, design review). C1
   alone at 11 pF makes the ratio 19.6, whose 58° window runs from 2.0 to 10.2, but the slow crossing
   loses bandwidth. That row is arithmetic, not a run: model/transfer.py applied to the loop gains and hold
   switch resistances that the model bench printed at the crossings, which reproduce the review's runs of
   9 and 10.8 pF within 0.01°. R at 11.5 kΩ then restores the bandwidth and moves x to 2.30 to 9.46 (model
   bench, commit fd888dc, crossing rows of the second table).

   ==========================  ================  ================  =================  =================
   Filter                      ss -20 %, -40 °C  ss -20 %, 125 °C  ff +20 %, -40 °C   ff +20 %, 125 °C
   ==========================  ================  ================  =================  =================
   C1, C2 ×1.2, 11 kΩ          59.12°, 6.98 MHz  57.42°, 6.12 MHz  57.03°, 12.44 MHz  58.75°, 10.92 MHz
   C1 11 pF, 11 kΩ             60.85°, 6.90 MHz  59.05°, 6.06 MHz  60.36°, 12.65 MHz  61.93°, 11.01 MHz
   ==========================  ================  ================  =================  =================

   C2 was kept because it takes each pump pulse and the reference spur was measured with it. With C2 fixed
   and the slow crossing above 6.2 MHz, a grid of R and C1 on the same arithmetic reaches at best 59.4°
   (11.4 kΩ, 10.8 pF), within 0.2° of the built values. The model bench with the built filter (schematic,
   C1 11 pF, C2 0.5625 pF, R 11.5 kΩ, relock judged at 125 °C):

   =========================  ======  =========  ====  =======  ======  =======
   Corner                     Margin  Bandwidth  x     Jitter   Relock  Commit
   =========================  ======  =========  ====  =======  ======  =======
   tt 25 °C                   64.66°  10.32 MHz  5.57  2.56 ps  200 ns  800e3bb
   tt 125 °C                  64.89°  9.61 MHz   5.25  2.70 ps  212 ns  800e3bb
   ss -40 °C                  63.69°  8.57 MHz   6.51  2.95 ps  228 ns  fd888dc
   ss 125 °C                  64.14°  7.92 MHz   6.12  3.09 ps  244 ns  fd888dc
   ff 125 °C                  64.76°  10.47 MHz  3.78  2.31 ps  196 ns  fd888dc
   ss, R and C -20 %, -40 °C  61.79°  7.11 MHz   2.61  2.80 ps  248 ns  fd888dc
   ss, R and C -20 %, 125 °C  60.14°  6.22 MHz   2.30  3.30 ps  272 ns  fd888dc
   ff, R and C +20 %, -40 °C  59.25°  13.13 MHz  9.46  2.11 ps  140 ns  fd888dc
   ff, R and C +20 %, 125 °C  60.99°  11.46 MHz  8.40  2.35 ps  164 ns  fd888dc
   =========================  ======  =========  ====  =======  ======  =======

   The two commits differ in comments only. The hold switch is 5.7 % of R at the slow crossing at 125 °C
   and at most 3.8 % at the corners. In the clean-clone sign-off run of commit b31bb9e, the first with this
   filter, the loop locked at tt, ss and ff, the reference spur was -87.3, -91.0 and -84.7 dBc, and the
   model comparison at ss came to 44.86 % on settling ("Model comparison at ss with the present filter").
   tests/test_filter_margin.py checks spice/lpf.sp for 58° and 6 to 15 MHz on the crossings' loop gains
   from these runs. The planted tenfold C2 (C1/C2 of 1.96) gives 26.32° and 5.92 MHz at tt (model bench,
   patched copy of commit 800e3bb), so the phase margin row still catches it.

Output duty cycle
-----------------

Ring's low duty passed through the buffer
   The output ran at 47.18 to 50.63 % over the 20 seeds in CI, lowest at ff -40 °C, 0.18 points above
   duty_low. Buffer-only runs on the ring's waveform without mismatch (commit e6731dd, ff -40 °C) put the
   cause in the ring: oscb has 46.36 % duty, y 46.68 % (taken inverted), and the chain raised it to
   47.67 %, so sizing the chain for equal delays would have lowered the output. The self-biased stage held
   xin's mean 54 mV above oscb's, but with edges of about 5 ps in the 200 ps period that moved the duty by
   only 0.3 points. Feedback from after the chain would see the same edges and was not built. Most of the
   seed spread came from the last stage (12/10 fins into 10 fF, 20 mV/ps edges at ss 125 °C), where seed
   15 added 1.5 points more than without mismatch.

   The chain now makes up the deficit. The second stage has a 2-fin nmos against a 5-fin pmos, so c2 and
   out fall late, the third has 8/7 fins and the last 24/20. The skew grows about 1.5 times from ff -40 °C
   to ss 125 °C while the ring's deficit shrinks, so the design is centred between those corners. The
   buffer's current without mismatch rises from 54.3 to 63.2 µA at tt -40 °C and from 54.9 to 64.7 µA at
   tt 125 °C (buffer-only runs), 6 to 7 µW more against the loop's 2.08 mW at tt. Buffer bench, schematic,
   commit 64119f1, with seed 9 lowest and seed 15 highest at every corner:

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

   Before the change it gave 47.18 to 48.43 % at ff -40 °C (commit e6731dd). The planted fault (the last
   pmos at the 8 fins of the stage before) gives 44.26 % for the lowest seed at ff -40 °C and fails
   duty_low (patched copy of commit b0efd60). Repeated 2-fin units at 6/2, 8/8 and 24/22 fins held the
   seeds at ss 125 °C within 1.2 points, against 2.0 for single devices at 5/2, 8/8 and 24/20, but each
   buffer-only run took 3.3 times as long, so the chain keeps single devices.

Testbench starts
----------------

Loop start at the passive crossing
   At ss with R and C at -20 % the start deck found no operating point (gmin and source stepping failed
   after singular-matrix warnings at the band-capacitor and detector-capacitor nodes, then "timestep too
   small"). The start, loop, standby and wake decks now take none. The supply ramps from 0 V over 10 ns
   with uic, and only vctrl and C1's top (at the preset vctrl), nbias and the bypass timer (delayed, both
   at their levels in the ring's block run at the preset codes) start away from 0 V. The timer keeps the
   bypass off rather than joining nbias to nbias_raw for 300 ns. Every other bias node, vmid included,
   settles within 20 ns, before the ring starts at 24 ns, so no bias start-up is simulated (bias alone, tt
   and both crossings). The node names sit in one table in the loop bench. The start deck then ran to its
   end at tt, at ss -40 °C with R and C at 0.8 and at ff 125 °C with R and C at 1.2 (100.1, 107.2 and
   97.5 s of CPU, commit 0a71912 but for deck comments), and the loop bench locked at both crossings.

Filter and nbias drained during the ramp
   With initial conditions alone the start deck lost 1.7 mV of vctrl at tt, 0.2 mV at the ss crossing and
   2.9 mV at the ff crossing, and a bias-only deck 0.4 mV (ss) to 1.8 mV (ff) of nbias, all in the first
   5 ns. While the supply is low, the clamp's and bypass's PMOS pass gates conduct from the preset nodes
   into vmid and nbias_raw. nbias moves the ring about 20 times as much as vctrl, so 1.8 mV would be about
   1 % of frequency. Sources now hold the filter and nbias through switches that open half a reference
   cycle before the ring starts, after the last code step. nbias then moved by 9 to 19 µV and vctrl by
   under 10 µV (start deck, the same three points).

Preset error of the exact start
   The block runs (shared by the model and pump benches) and the start and loop decks keep the 10 GΩ
   shunt, and the decks start nbias at the block runs' level, so only the 4 ps step is left.
   loop_preset_error_pct is 0.130 % at tt, 0.136 % at the ss crossing and 0.109 % at the ff crossing (loop
   bench, commits 0a71912 and 9bdc136), against 0.13 % for the ring alone at 4 against 1 ps ("Step
   control off under the default chgtol"), missing the 0.1 % aim. The old start's code step on nbias ran
   the ring about 0.1 % fast ("Range step at the start kicks nbias") and hid most of this. The hold now
   removes that kick, and the register writes after it come before the release. Open, because a loop at
   2 ps costs about twice the CPU and block runs at 4 ps stall.

Model not compared at tt
   At tt the 0.13 % shortfall leaves the transistor response only 0.96 ps below its settled mean after the
   100 ps start, under the comparison's 1 ps floor, so the bench stopped ("the response has no overshoot
   past its settled mean") with every tt row unmeasured (loop bench, commit 0a71912). The model agrees:
   0.28 ps of overshoot with the measured preset error of -6.49 MHz, 16.5 ps with none and 38.5 ps with
   +6.49 MHz. The old start's kick on nbias was what made the overshoot large enough. Since commit
   9bdc136 only the comparison's rows stay unmeasured, so lock, static phase error and power are judged at
   tt (table below, from that run's log), and model_settling_bound and model_peak_bound wait for the
   preset error. The ff crossing (0.03 ps) is not compared either, and the ss crossing (10.6 ps) is within
   2.66 % on settling and 10.08 % on overshoot. Sign-off keeps the operating-point start, under which the
   criterion held at compared edge 109 or 110 at every corner and the model was compared everywhere
   (clean-clone run of commit e14b8ac). LOOP_START=preset, set by make crossings, stays because it is the
   only start that runs at ss with R and C at -20 %. Mending it needs a loop at 2 ps (about twice the
   CPU), chgtol=1e-16 (three times or more) or the code-step kick let through after the hold, and none was
   run, so that crossing is judged on the model bench and this one loop run, not in CI.

Loop cycles
   From the preset the criterion first held at compared edge 110, 111 and 110 (table below), so the loop
   now runs 144 reference cycles, 130 compared edges, one 20-cycle window of margin (170 before). Its
   transient cost 1221 s of CPU at tt against about 1500 s for 170 cycles. With the operating-point start
   it cost 1592, 1564 and 1607 s at tt, ss and ff, with the criterion first at edge 109, 110 and 109
   (clean-clone sign-off run of commit b31bb9e).

Standby bench from the preset
   Starting from the preset, the standby bench no longer waits 62 reference cycles for the bias and ends
   about 250 ns earlier. At tt (commit 9bdc136) the core draws 1013.08 µW in standby against 1017 µW in
   the last CI run, far above the 50 µW budget because the cut is out of the design. The awake ring runs
   5.012 GHz with 2080.2 µW, and the bench took 565.7 s of CPU (standby 411.7 s) against about 820 s.

.. table:: Loop bench with the start from the preset (schematic, R and C at 0.8 at ss and 1.2 at ff)

   =================================================  ===================  ===================  ===================
   Figure                                             tt                   ss -40 °C            ff 125 °C
   =================================================  ===================  ===================  ===================
   Commit                                             0a71912              9bdc136              9bdc136
   Range, band, Kvco                                  01, 24, 2.51 GHz/V   00, 24, 2.41 GHz/V   11, 31, 1.68 GHz/V
   Start error at the first compared edge             99.47 ps             99.97 ps             101.80 ps
   locked, edge of the first criterion hold (of 130)  1, 110               1, 111               1, 110
   lock rises (from the start of the run)             336.1 ns             340.1 ns             336.0 ns
   Static phase error (loop offset plus seed shift)   12.39 ps             12.19 ps             13.01 ps
   Supply power                                       2.076 mW             1.607 mW             3.173 mW
   loop_preset_error_pct                              0.130 %              0.136 %              0.109 %
   settle_error_pct, peak_error_pct                   not compared         2.66 %, 10.08 %      not compared
   CPU: start deck, loop transient, whole bench (s)   111.7, 1220.7, 2057  142.9, 1319.5, 2372  102.6, 1227.6, 2032
   =================================================  ===================  ===================  ===================

Standby cut, fourth attempt: a weak wake edge
---------------------------------------------

This attempt is not in the design. Its circuits, the counting script (make wake-counts, doc/wake_counts.rst)
and its runs are in the history at commit 4114a4d, merged without their changes.

Cut switches on a weak stage
   The ring's cut and the vmid follower's enable are as in the third attempt, and en reaches the cut
   switches (the 1024-fin stack switch, the park on vp and the compensation drive) through one-fin
   inverters, as a logic gate would, instead of a 10 ps bridge edge. vp then falls to its running level
   over about 250 ps at tt instead of 35 ps. Two one-fin pmos in series took 450 ps, but the first cycles
   after en then ran 0.08 % slow at tt (range 01), and the block runs count rises 6 to 16 after en for the
   presets. With one fin they run 0.003 to 0.05 % slow over ranges 00 to 11 (0.013 % at range 01). Ring
   wake testbench, band 33, 2 ps, commit 6d8ecc8, schematic, ranges 00 to 11 (turn-on from en to vp 90 %
   of the way to its running level, nbias kick over rises 50 to 80 against standby, start of rises 6 to
   16 against rises 50 to 80):

   ===========  ==================  ===========================  ===============================
   Corner       Turn-on (ps)        nbias kick (µV)              Start against running (%)
   ===========  ==================  ===========================  ===============================
   tt 25 °C     235, 246, 264, 274  -0.1, 0.6, -0.2, -10.9       -0.003, -0.013, -0.035, -0.050
   ss -40 °C    304, 319, 340, 351  -18.2, -24.2, -32.7, -46.5   -0.003, -0.013, -0.033, -0.043
   ss 125 °C    304, 326, 367, 381  7.2, 5.7, -2.4, -15.0        -0.009, -0.030, -0.056, -0.066
   ff -40 °C    173, 179, 190, 196  -6.7, -0.9, 10.1, 2.4        -0.001, -0.009, -0.027, -0.037
   ff 125 °C    172, 179, 195, 205  34.2, 48.5, 61.3, 57.4       -0.002, -0.017, -0.042, -0.055
   ===========  ==================  ===========================  ===============================

   The kick is that of "Gate leakage between standby and running" and did not move with the weak stage
   (commit b812328 gave -18.2 and -24.2 µV at ss and 34.3 and 48.6 µV at ff for ranges 00 and 01). The
   supply current in the 3 ns after en stays within 0.6 % of the running ring's peak, as before. The
   running ring is 0.011 % faster at range 01 and 0.023 % at range 10 at tt than at commit b812328 (gate
   driven from a source through 100 ohm). Any inverter leaves the gate 1.7 mV above vdd, with one fin as
   with eight (4.24955 and 4.24967 GHz at range 01 against 4.24908 GHz), so the shift comes from a real
   driver, not the weak one. At ss and ff ranges 00 and 01 move by -0.005 to +0.021 %.

Bypass timer's node inside the wrappers
   Every block run of the standby bench failed on a missing vector, because inside the bias wrapper the
   timer was xbias.xswitched.delayed. The body is now the cell bias_core with delayed as a port, and the
   decks name xbias.delayed (ring block runs) and xpll.xbias.delayed (core), which the bias cell and the
   clamp-gated wrapper in pll.sp keep as their own nodes. signoff's cell netlist reaches bias_core from the
   bias cell.

Step control of the decks that wake the ring
   The weak stage does not stop the decks in which the ring starts from the cut from stalling at 4 ps. Each
   deck was cut 16 ns after the ring's start (the wake deck after its wake) and run once at tt, ss and ff
   at -40 and 125 °C and at ss with R and C at 0.8 and ff at 1.2 at both temperatures, at the presets the
   logic's search finds (make wake-counts, commit 4114a4d). Before the decks started from the preset
   (commit 5200692), 4 of 10 start decks and 3 of 10 loop decks stalled within 2.2 ns after osc_en (tt and
   ff at -40 °C, ff with R and C at 1.2). At 2 ps every start deck stalled at 17.99 ns, on the reference's
   falling edge at 18 ns, 6 ns before the ring starts (4 of 4, 3 of 3 from the preset), so 2 ps is ruled
   out with this reference driver. From the preset (commits 6c38552 and e5433de, schematic):

   ==================  ========  ====  ===  =======  ===============
   Step control        Deck      Runs  Ran  Stalled  CPU a run (s)
   ==================  ========  ====  ===  =======  ===============
   4 ps                loop      10    5    5        66
   4 ps, chgtol=1e-16  start     10    10   0        136
   4 ps, chgtol=1e-16  loop      10    10   0        140
   4 ps, chgtol=1e-16  standby   10    10   0        142
   4 ps, chgtol=1e-16  wake      10    10   0        325
   ==================  ========  ====  ===  =======  ===============

   One loop stall was at ss -40 °C, the loop bench's own corner, at 24.03 ns on osc_en's edge, the other
   four within 1.8 ns after it. So every deck that wakes the ring from the cut takes chgtol=1e-16, which
   about doubles its CPU (140 against 66 s for the loop deck's first 40 ns). Each count is a single draw.

Why the cut stays out
   With the weak stage and the decks from the preset, the standby bench at tt gives 21.50 µW (budget
   50 µW) at 4 ps and the default chgtol, its windows falling from 47.4 µW in the first after entry to
   21.2 µW in the eighth, and the awake core draws 2048 µW at 5.01539 GHz (signoff sim, commit 6c38552,
   schematic, 592 s of CPU: block runs 178 s, droop 34 s, standby deck 380 s). ss and ff were not run.
   The loop deck wakes the ring too, so it needs chgtol=1e-16, and its 144 cycles were not run at it. An
   earlier sign-off run of the 170-cycle loop at chgtol=1e-16 used 82 minutes of CPU without finishing,
   against about 1600 s for the loop transient now, so the loop bench would take well over an hour a
   corner. The cut stays out and standby_power stays pending. Of the three tries, only chgtol=1e-16 at 4 ps
   ran all 40 runs, at a CPU sign-off can't give the loop. It needs a wake that the default step control
   survives, or a loop deck whose ring already runs, which the logic's start sequence doesn't give.

Operating point with the duty-sized buffer
   With the chain at 5/2, 8/7 and 24/20 fins the loop bench's start deck at ss found no operating point,
   gmin and source stepping failing after singular-matrix warnings at the band-capacitor and detector
   capacitor nodes (loop bench, ss, commit 8e27021). It converged with the former buffer, or with a
   .nodeset of the disabled chain's parked levels (y and c3 high, c2 and clk_out low). The loop deck
   converges at tt, ss and ff without those node sets and fails at ss with them, even with the former
   buffer (decks of the 20-cycle loop bench), so only the start deck takes them. This fragility is why the
   start from the preset was built (loop_operating_point on the pending list). Later each deck of the
   clean-clone sign-off run of commit b31bb9e was run to its operating point alone (a 0.2 ns transient) at
   11 conditions (tt at 25, -40 and 125 °C, ss and ff at -40 and 125 °C with their own passives, and ss
   with R and C at -20 % and ff at +20 % at both temperatures, each with its preset vctrl and supply). The
   loop deck converged in 11 of 11. The start deck converged in 10 of 11 either way, failing with the node
   sets at ss with R and C at -20 % and -40 °C (the review's case) and without them at ss -40 °C with R
   and C at +20 % (the sign-off corner). So the node sets only move the failure to a crossing that CI does
   not run. Each is a single run, deterministic for a deck, failing with "Transient op failed, timestep
   too small".

Model comparison at ss with the present filter
   With C1 at 11 pF and R at 11.5 kΩ the response at ss overshoots its settled mean by only 5.21 ps after
   the 100 ps start (4.15 ps in the model), so settling (within 5 ps) hangs on whether it just passes that
   band: 105.7 ns on transistors against 58.3 ns in the model, 44.86 % apart, inside the 50 % bound and
   outside the 20 % stretch (clean-clone sign-off run of commit b31bb9e). At tt and ff, with 14.3 and
   26.7 ps of overshoot, they agree within 5.64 and 4.03 %. The rows are the specification's and were left
   alone, so this is a margin that a small change of the loop can use up.

Standby cut, fifth attempt
--------------------------

This attempt is not in the design. It was made on a branch from commit 4114a4d, before the duty sizing. The
branch's commits were lost with the session that made them and are not in the history, so its circuits
stand only as described here, and "branch" in the tables stands for it.

Where the decks stall after the wake
   Four of ten loop decks stalled (commit 4114a4d, 4 ps, default chgtol, the conditions of "Wake counts"
   with its presets of range, band and vctrl to 0.1 mV, bias levels from one ring run each), and each was
   repeated with every node saved. The stalls are of two kinds. The wake edge: at ss -40 °C the run stopped
   at 24.034 ns, inside the 10 ps ramp that raises osc_en, cp_en and buf_en about 15 ps after the
   reference's rise, with the step cut to 0.4 ps and grown back to 3.2 ps. osc_en, driving stage 1's
   160-fin enable gate, lifted en_mid from 0.68 to 0.79 V (125 mV above vdd), and bot1, the buffer's
   footer and the pump's enables moved in the same steps. With the cut's devices tied to their running
   levels the deck ran past it. The output chain: at tt -40 °C (25.008 ns), ff -40 °C (25.553 ns) and ff
   with R and C at 1.2 at -40 °C (25.750 ns) the runs stopped 1.0 to 1.7 ns after osc_en, with the ring
   running, after osc, tapb and oscb moved by 0.3 to 0.45 V in one step. xin, across the buffer's 20 fF
   coupling capacitor, follows oscb and rises to 1.07 to 1.17 V (up to 0.43 V above vdd), settling over
   about 2 ns. This is the stall of attempt 4 under "Step control off under the default chgtol", and a
   copy without the cut stalled the same way at tt -40 °C (25.564 ns).

Ring released after the bias
   Three circuits were tried on the branch. The release: en drives only the ring's enable inverter, and
   the stage parks and stage 1's Nen_p and Nen_n follow bias_on through two one-fin inverters (run_b and
   run), so the ring is released by a soft edge on an undriven gate once vp and vn are up. In the ff
   -40 °C loop deck vp was near its running level 200 ps after osc_en and run crossed mid-rail at 310 ps,
   and en_mid and bot1 kept still. The ring starts about as late as before, since it waited for vn then
   too (ring1 first fell about 300 ps after osc_en in the tt -40 °C run of commit 4114a4d). The ss -40 °C
   deck ran. The other three stalled 1.0 to 1.5 ns after osc_en, the two repeated in the output chain. The
   standby bench at tt stopped at 24.030 ns on osc_en's edge (signoff sim, branch), where the buffer's
   footer stepped 0.30 V as buf_en rose and the pump's enable nodes moved, while the ring's en_b moved
   47 mV. A two-fin outb (from eight fins) on top of the release let tapb fall 0.44 to 0.59 V in a step
   (four fins of gate instead of sixteen) and oscb 0.28 V, with xin again at 1.17 V, and ff -40 °C stalled
   at 24.436 ns on the ring's first edge and ff with R and C at 1.2 at -40 °C at 25.043 ns. The stall only
   moved along the chain, so outb went back. Buffered enables on top of the release (cp_en through one fin
   then four into the pump's 43 fins of gate, buf_en through one then one into the footer) arrive a few
   tens of ps after osc_en, as on the chip. No run in any deck stopped at osc_en's edge, and all six wake
   decks that reached the wake from standby ran through it. The 15 stalls were all in the output chain 1.0
   to 3.4 ns after osc_en, at tt, ff and ff with R and C at 1.2 at -40 °C and ff with R and C at 1.2 at
   125 °C. Stalled wake decks stopped at their first start, at the standby decks' time points. The four
   repeated (loop at tt -40 °C and ff with R and C at 1.2 at 125 °C, start at ff -40 °C, standby at
   tt -40 °C) stopped where tapb fell and oscb rose 0.11 to 0.45 V in a step, with xin following. Counts
   at 4 ps, default chgtol (make wake-counts, schematic, CPU over every run, a stalled run ending early):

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

   Loop decks that ran took 52 to 62 s on average, against 140 s with chgtol=1e-16. A circuit change moves
   every output-chain stall, so 2, 3 and 4 of ten are one single-draw count, not a trend.

Ring wake testbench with the release
   At tt, band 33 and 2 ps (branch, schematic) the ring with the release gives turn-on of 233, 245, 264 and
   274 ps, kicks of -0.1, 0.6, -0.2 and -11.0 µV and starts of -0.002, -0.010, -0.025 and -0.034 % against
   running for ranges 00 to 11. The ring of commit 4114a4d run the same way gives the tt row under "Cut
   switches on a weak stage", so the kick is unchanged and the start is closer, because the ring now
   starts on a settled bias. The running ring is 3.08214, 4.24810, 5.52121 and 6.31273 GHz against
   3.08049, 4.24955, 5.52159 and 6.30985 GHz, +0.054, -0.034, -0.007 and +0.046 %. This was not traced. A
   likely cause is run, held by one fin and rippling about 60 mV (loop deck, ff -40 °C). The shift is about
   a millivolt of vctrl, far below a band step, and the band search sees it. The supply peak is at most
   0.15 % above the running ring's. At ss -40 °C and ff 125 °C with their R and C the turn-on is 302 to
   350 and 174 to 204 ps (within 2 ps of that table), the kicks match to 0.1 µV (-18.2 to -46.5 and 34.2
   to 61.4 µV), the start is -0.002 to -0.027 % at ss and -0.003 to -0.033 % at ff, and the peak at most
   0.39 % above. The standby bench at tt gives 21.5053 µW (signoff sim, branch, schematic), its windows
   falling from 60.1 µW (47.4 µW with the weak stage alone) to 21.2 µW, with the awake core at 2045.4 µW
   and 5.0087 GHz, in 470 s of CPU (block runs 127 s, droop 23 s, standby deck 320 s). ss and ff were not
   run.

What is left after the fifth attempt
   The candidate is the release with the buffered enables. No run with it stopped at the wake edge, the
   ss -40 °C loop deck included. The rest lies in the output chain and xin at 4 ps, which the wake does not
   reach. A one-fin park of xin at vss while en is low (output buffer copy) let the loop decks at tt -40 °C
   and ff with R and C at 1.2 at 125 °C run, but ff -40 °C (24.643 ns) and ff with R and C at 1.2 at
   -40 °C (24.442 ns) stalled earlier on osc's falling edges, so parking only moves the stall. In attempt
   4 a 10 ohm resistor in place of the coupling capacitor removed it, so the fix belongs in the output
   buffer. Until then these decks ran at the four conditions only with chgtol=1e-16 (weak wake edge).

Standby cut, sixth attempt
--------------------------

This attempt is not in the design. Its circuits, the counting script and doc/wake_counts.rst of its runs
are in the history on the branch merged at commit 5c5a2bf, without their changes.

Series resistor ahead of the coupling
   The fifth attempt rebuilt on the present filter and duty-skewed chain (commit 651306a) gives 21.5154 µW
   in standby at tt (signoff sim, schematic), windows from 59.9 to 21.2 µW, awake core at 2051.6 µW, and
   three loop stalls in the first edges at -40 °C (tt 25.13 ns on xvco.en_b, ff 24.64 ns on xvco.vp, ff
   with R and C at 1.2 25.85 ns). A 20 kΩ resistor (scaled with res_scale) in series with the 20 fF
   coupling then spreads each oscb edge at xin over about 20 ps (commit 9415ffc). In a buffer-only screen
   it raised the duty by up to a point at ss 125 °C, one seed reaching 53.03 %, so stage 3's nmos went
   from 7 to 5 fins, which pulls the duty down about three times as much at ss as at ff (commit e3f3002).
   The buffer bench at ff then gives 48.005 % at -40 °C and 49.96 % at 125 °C (lowest and highest seeds,
   against 48.03 and 49.96 % now), and the standby bench at tt 21.5169 µW with the awake core at
   2050.1 µW and 5.0082 GHz (signoff sim, commit e3f3002, schematic). Counts at 4 ps, default chgtol,
   decks cut at 40 ns, osc_en at 24.007 ns (make wake-counts, branch, ten conditions, schematic):

   ==============================  =====  ====  ===  =======  =====  =============  =======
   Circuit                         Deck   Runs  Ran  Stalled  No OP  CPU a run (s)  Commit
   ==============================  =====  ====  ===  =======  =====  =============  =======
   fifth attempt rebuilt           loop   10    7    3        0      69             651306a
   20 kΩ series resistor           loop   10    9    1        0      64             9415ffc
   resistor, 5-fin stage-3 nmos    loop   10    10   0        0      62             e3f3002
   resistor, 5-fin stage-3 nmos    start  10    9    0        1      57             e3f3002
   ==============================  =====  ====  ===  =======  =====  =============  =======

   9415ffc stalled at ff -40 °C on nbias, 30 ps after osc_en and before the ring starts, and e3f3002's
   start deck found no operating point at ff -40 °C, neither traced. No loop deck stalled in the first
   edges, but these are single draws of ten. Ring block runs from the cut at 4 ps still stalled at
   ff -40 °C with a 10 ohm coupling, so part of that stall lies in the ring's output chain. The buffer
   bench at tt and ss (screen's highest seed 51.5 %), the buffer fault and the standby and wake counts were
   not run. The start deck had to converge at ff -40 °C before the loop bench could carry the cut, and the
   cut changes every bench's circuit, so the sign-off, wire-load and crossing runs must be made again.

Standby cut, seventh attempt
----------------------------

This attempt put the cut in the design. It carries the sixth attempt's circuits onto the main line
(commit 2fbeec6) and parks the output buffer's first stage while the buffer is disabled (commit eccaede).

Parked buffer input
   At ff -40 °C the start deck of e3f3002 failed gmin and source stepping and the transient's operating
   point with every node at NaN. Alone it failed at -40.0 °C only, of 14 temperatures from -44 to -30 °C,
   so Newton diverged from a solution that exists. Without the node sets it converged with y and xin at
   0.638 V and foot at 0.571 V while en was low, held only by leakage, while the node sets put y at vdd,
   which nothing held. A one-fin pmos gated by en now holds y, and xin through Rf, at vdd while disabled,
   and adds one fin of drain when enabled. The deck then converges, alone at 13 temperatures from -45 to
   -35 °C. Without the buffer's node sets it still failed at ff -40 °C (9 of 10 conditions converged), and
   parking the ring's en_mid as well was worse (5 of 14 failed), so the node sets stay and the core's
   operating point still depends on its starting guess. Counts at 4 ps, default chgtol (make wake-counts,
   ten conditions, schematic), with no stall, and CPU raised by other simulations on the machine:

   ==========  =======  ====  ===  =======  =====  =============
   Commit      Deck     Runs  Ran  Stalled  No OP  CPU a run (s)
   ==========  =======  ====  ===  =======  =====  =============
   e3f3002     start    10    9    0        1      57
   eccaede     start    10    10   0        0      86
   eccaede     standby  10    10   0        0      87
   eccaede     wake     10    10   0        0      196
   eccaede     loop     10    10   0        0      104
   ==========  =======  ====  ===  =======  =====  =============

Sign-off run with the cut
   At commit eccaede (signoff sim, schematic) the buffer bench gave 48.487 to 50.758 % at tt and 48.949 to
   51.557 % at ss (lowest and highest seeds), the standby bench 15.0689 µW at ss and 96.2912 µW at ff
   (125 °C), missing the stretch row at every corner, and the loop bench at ff met every row (static phase
   error 13.404 ps, 3.0581 mW, model within 6.6 % in settling and 18.49 % at the peak). tt standby and ff
   buffer were not run there, and the buffer fault runs only in a whole sign-off run. The cut went in at
   merge commit 4971d43. In the clean-clone CI run of commit 338f31b (schematic) standby is 21.49 µW at tt,
   15.07 µW at ss and 96.29 µW at ff, every loop locks (12.67, 12.41 and 13.40 ps, 2.047 mW at tt), the
   duty runs from 48.01 to 51.56 %, and the buffer fault is caught at 40.93 %. The ring settles further
   from its preset, 0.082, 0.111 and 0.050 % at tt, ss and ff against 0.009, 0.040 and 0.044 % (release
   run of commit 815062e), not traced. At ss the response stays within 0.14 ps of its settled mean, under
   the 1 ps floor, so the model is not compared (as under "Model not compared at tt") and
   model_settling_bound and model_peak_bound are pending. At tt the overshoot fell from 14.3 to 2.2 ps and
   the peak comparison rose from 17.3 to 42.9 % (bound 50 %). A first run sharing the machine lost the osc
   bench at ff -40 °C to its 20-minute time-out. Alone it gives 2.196 GHz, 14.07 GHz and 116.9 % (signoff
   sim, commit fa300b7).

Wake run with the cut
   make wake-run at tt (commit fa300b7, schematic, 2981 s of CPU) pumps no stale pulse, since up and down
   stay low from the pump's bias to the first compared edge. There the net pulse is 266.0 ps against an
   error of 264.7 ps (76.8 ps before the cut), because the ring starts a few hundred picoseconds after
   osc_en, once its bias is up. The error crosses zero by edge 10 and averages -41.2 ps over edges 11 to
   20, and vctrl at edge 20 is 0.2 mV below its level before the first edge, so the direction check fails.
   A frequency error of the ring after the wake would give both (not traced). A first run sharing the
   machine with CI stopped at its 5400 s limit on the wake deck.

Crossings and doubled wires
---------------------------

Each block bench was run once at the five crossings of the specification's ranges that the sign-off corners
leave out, and every bench at every corner with its wire loads doubled (doc/crossings.rst,
doc/wire_margins.rst).

Slow band at ff with R and C at +20 %
   At ff, 0.735 V and 125 °C with R and C at +20 % the ring runs at 1.50 GHz. The osc bench failed on its
   run of range 00, band 63 at vmid (one of 24), whose sixteenth rise never came, because the one rerun of
   a band that misses its cycles was sized for 2 GHz while the block runs accept any ring above 1 GHz
   (signoff sim, commit e5506fe). The rerun now lasts 19 ns, long enough for 1 GHz, and the bench gives
   range ends of 1.50 and 10.14 GHz and 167.3 % least overlap (signoff sim, commit cef0a66, schematic).
   Only a rerun takes the longer stop, so the sign-off corners are unchanged.

Ring range at ss with R and C at -20 %
   At ss, 0.665 V and -40 °C with R and C at -20 % the osc bench misses two rows (signoff sim, commit
   e5506fe, schematic). The low end (range 00, band 63 at vmid) is 3.0161 GHz against at most 3.0, and
   bands 1 and 2 of range 11 leave a gap of 12.8 % of their step where at least 20 % overlap is wanted. The
   bias currents follow the resistors, so the ring runs about 45 % faster than at ss, -40 °C with R and C
   at +20 % (low end about 2.07 GHz). Range 11 spans 12.7 to 14.4 GHz over bands 0 to 4 with its stages
   hardly starved, its tuning moves f by only 2.4 % over the window against a 2.7 % band step, and band 2
   ends at 13.69 GHz where band 1 starts at 13.74 GHz. Range 10 keeps 25.6 % and ranges 00 and 01 100 % or
   more. A mend needs a circuit change (more band capacitance at the top codes, or range 00's current
   further below range 01's) and every bench run again. It was not made in this round, and the case stands
   in signoff/pending as osc_passives_low_crossing. On the present ring (junction terms, 40-fin band step,
   no fixed load) the crossing gives 3.6088 GHz at the low end, missed by 0.61 GHz, 133.19 % least overlap
   (range 11, bands 0 and 1), now met, and 10.05 GHz at the high end (osc bench, signoff sim, commit
   115ddb0, schematic). We expect the rise comes from the junction mend, which took the fixed load off
   every node, but no run separated the two.

Loop at ss with the wires doubled
   At ss with wire_scale 2 the loop bench's start deck failed at the transient's initial time point (node
   ref_a) after the operating point (signoff sim, commit e5506fe, 698 s of CPU), a further case of
   loop_operating_point on the pending list. From the preset (LOOP_START=preset) the start placement failed
   instead. A 100 ps start needs a wait of 17.6 ps from the release to the taken ring edge against the 30.0
   to 230.3 ps allowed, so the fixed part of the start error is 82.4 ps and the shortest wait gives 112.4
   ps (761 s of CPU). Why that part grows with doubled loads was not traced, and the transistor loop has no
   figures at ss with doubled wires.

Ring range at the low-passive crossing, first attempt
   Not in the design (its circuits are on the branch merged at commit 29b42b7, without their changes).
   Range 00 runs at 0.575 of 640 µA instead of 0.7 (base 184 fins, range0 136), and the ring's fixed load
   on each node is switched in with range1, so ranges 00 and 01 run without it. The crossing gave 2.688 GHz
   at the low end and 22.1 % overlap (range 11, bands 3 and 4), too little because range 11 is hardly
   starved there (osc bench, signoff sim, commit c52fe7e, schematic). A second tuning pair of 6 fins and 3
   kΩ, switched in with range1, widens the tuning of ranges 10 and 11 about 1.7 times and gave 81.5 %
   (commit e51ccf2) with every oscillator row held at tt, ss and ff, but the top of range 11 at ss with
   doubled wires fell to 6.605 GHz. With the range load cut to 20 code steps (commit 74f3dc6, schematic)
   the osc bench gives 2.730 GHz, 10.35 GHz and 76.75 % (range 01, bands 3 and 4) at the crossing, 1.884
   GHz, 7.884 GHz (7.835 GHz doubled) and 130.0 % at worst at ss, and 2.012 GHz, 9.659 GHz and 212.4 % at
   ff. At tt it was run on e51ccf2 only (1.880 and 7.307 GHz, 187.6 %). The change moves the loop gain,
   which was not run. Ring runs at tt put the 5 GHz band about four codes higher with Kvco about 2 % up at
   the same frequency. At ff with R and C at +20 % the search keeps range 11, where the second pair raises
   Kvco up to about 1.75 times, and the model bench there gives 13.14 MHz of bandwidth now (release run of
   commit 815062e) against at most 15 MHz, so the candidate probably fails that row. The pump's range
   ratios (0.7, 1.0, 1.4, 1.7) no longer follow the ring's (0.575, 1.0, 1.275, 1.7).

Ring range at the low-passive crossing, second attempt
   Not in the design (branch merged at commit 26876b5, without their changes). It keeps the first attempt's
   ring and sets the pump's range currents to 0.7, 1.0, 0.8 and 0.9 units instead of 0.7, 1.0, 1.4 and 1.7,
   to hold Icp·Kvco at 5 GHz near the present ring's (commit 784eaf5). At ss, 0.665 V, -40 °C with R and C
   at -20 % the osc bench gives 2.730 GHz, 10.35 GHz and 76.8 % (signoff sim, schematic), and it met every
   oscillator row at tt and ff. The ss run at 125 °C stopped at its initial time point (node
   xbias.nand_mid) and has no figures. The model bench keeps range 11, band 16 at ff with R and C at +20 %
   and gives 13.17 MHz and 59.2° at -40 °C and 11.83 MHz and 60.6° at 125 °C (Kvco 3.48 and 2.99 GHz/V, Icp
   24.0 and 24.8 µA). At ss with R and C at -20 % it keeps range 00, band 23 or 24 and gives 8.76 MHz and
   63.8° at -40 °C and 8.26 MHz and 63.4° at 125 °C. With range 11's pump current at 1.0 unit instead of
   0.9 the ff crossing at -40 °C gave 14.34 MHz and 57.9° (commit b1c8451). The range load moves the band
   search, so tt and ff keep range 10 and ss keeps range 11, with Kvco 1.78 GHz/V at -40 °C and 1.44 GHz/V
   at 125 °C, and range 11 spans 1.44 to 3.48 GHz/V over the corners. From the search runs' loop gains and
   the model bench's filter values, model/transfer.py gives 5.22 MHz at ss at 125 °C (7.92 MHz now) and
   6.36 MHz at ss. That is arithmetic, not a bench run, but no range-11 pump current meets both 6 MHz there
   and 15 MHz at ff with R and C at +20 %. The model, loop, pump, standby and buffer benches were not run
   on this candidate. A third attempt has to keep that spread down.

Ring noise deck at tt, 0.665 V and -40 °C
   The model bench at tt, 0.665 V and -40 °C (crossing tt_cold_low) stopped in its ring noise deck, whose
   sixteen noise analyses, one per bias point of the ring's cycle, each start their operating point from
   the one before (signoff sim of commit 937d54c). At point 7 Newton went to nan (singular matrix at osc
   and vdd), and dynamic gmin, true gmin and source stepping from that state failed at node xvco.en_b. The
   ring is enabled there, so the deck now sets en_b low as a node set. It then ran all sixteen points in
   4.7 s of CPU (21 s and a stop without), and the model bench at that crossing passed (signoff sim, commit
   115ddb0, schematic). Our reruns with the node set of the same decks of the release run of commit 0e1186b
   (tt, ss and ff, and 125 °C at tt and ss) gave spectra within 9e-10 of their own at every point, so the
   sign-off figures do not move.

Offset runs at ss with the wires doubled
   At ss with wire_scale 2 the loop bench's offset run of seed 20 stopped at its initial time point (node
   xbias.xswitched.en_b) after dynamic gmin, true gmin and source stepping had failed (signoff sim, commit
   937d54c, 1697 s of CPU). The ring noise deck's hint (en_b of the enabled bias set low) let it converge
   (20 s of CPU) and left seed 1 at ss with the stated loads at the same charge, 1.73202e-16 C. With the
   hint in every offset run, seed 15, which had converged without it, failed the same way (signoff sim of a
   trial commit not in the history), while the pump bench's one-edge runs of seed 3 at ss, 0.665 V, -40 °C
   with R and C at -20 % failed the same way without the hint and converged with it (signoff sim, commits
   115ddb0 and that trial). So neither start serves every seed, and a run whose operating point fails now
   runs once more with the hint, a second failure stopping the bench (``loop.run_offset_deck`` prints
   NAME_op_retried = 1 for each retry). Only failed runs are retried, so the sign-off corners are
   unchanged. The loop bench at ss with doubled wires then retried seed 20 alone and met every row with
   static phase error 17.04 ps, 1.490 mW, settle error 1.98 % and peak error 7.35 % (signoff sim, commit
   5f42690, 1491 s of CPU, schematic). The pump bench at the low-passive crossing retried seed 3's aligned
   and lock runs and gave every figure of the all-hint run, -85.26 dBc at worst (signoff sim, commit
   5f42690).

Reports on the present circuits
   The release run of commit 0e1186b (``signoff run signoff/pll.toml --release``, clean clone) ended
   SIGNOFF PASS, spec 32 of 32 in 2036 s and faults 4 of 4 in 1378 s, in 57 min 10 s and 258.3 min of CPU
   with other runs beside it, and its values.csv matches the clean-clone CI run of commit 9fc8c7d row for
   row. doc/wire_margins.rst takes its runs at 1 from it (``wire_margins.py adopt``) and its runs at 2 from
   ``signoff sim`` of every bench at tt, ss and ff (commits 937d54c, 115ddb0 and 5f42690, with the circuits
   of 9fc8c7d). No row loses its limit with the wires doubled. The largest losses are the static phase
   error (15.79 to 18.74 ps at tt, 14.42 to 17.04 ps at ss, 17.25 to 20.16 ps at ff), the reference spur
   (about 2 dB at each corner) and duty_high at ss 125 °C (51.86 to 52.58 % against 53 %).
   doc/crossings.rst holds every block bench at the five crossings and the loop bench, in its sign-off
   start from an operating point, at the two passive crossings, where it met every row: 13.54 ps static
   phase error and 7.61 % peak error at ss, 0.665 V, -40 °C with R and C at -20 %, and 18.10 ps and 19.83 %
   (stretch 20 %) at ff, 0.735 V, 125 °C with R and C at +20 % (signoff sim, commit 5f42690, schematic).
   From the preset (LOOP_START=preset) they locked with 13.62 and 10.18 ps, but that start places no 100 ps
   step and leaves the model comparison unmeasured, and ``make crossings`` now runs the sign-off start. Two
   rows miss at the crossings: range_low at the low-passive crossing (below), and standby_power, judged at
   tt by the specification, at 86.9 µW in both ff crossings as at the ff corner.

Exact start and sign-off cost
-----------------------------

Model compared at every corner
   The block runs take 2 ps and the loop 4 ps, which runs the ring slow, and after the standby cut nothing
   offset that. The loop settled 0.082, 0.111 and 0.050 % from its preset at tt, ss and ff, and this
   frequency step beside the 100 ps phase step took the overshoot out of the response at ss (0.14 ps), so
   the model could not be compared there. The loop bench now runs its start deck twice (250 to 299 s of CPU
   a corner against about 125 s for one). The first run, at the block runs' preset, counts about 60 ring
   cycles at the loop's step, from just after the divider's release to two reference cycles past the first
   compared edge, and found the ring 0.080, 0.117 and 0.048 % slow. The preset moves by that error over the
   block runs' Kvco (1.61, 2.66 and 1.01 mV), and the second run, at the moved preset, gives the ring's
   phase at the release for the placement and found it 0.0011 % slow, 0.0014 % fast and 0.0002 % slow.
   Before and after the release the ring ran within 0.0009 %, so the divide-by-2 held in reset does not
   load it differently, which the notes on the preset at ff had suspected. In the loop,
   loop_preset_error_pct (now signed, positive when the preset runs fast) was -0.0016, +0.0077 and -0.0018
   %, inside the ±0.02 % aim, and the start errors 100.14, 99.50 and 101.80 ps. The transistors overshoot
   by 15.19, 14.00 and 19.89 ps and the model by 13.07, 13.21 and 16.97 ps (peak_error_pct 13.94, 5.62 and
   14.69 %). The settling times to 5 ps of the settled mean are 201.6 and 190.6 ns at tt, 213.4 and 229.0
   ns at ss and 179.3 and 172.1 ns at ff (settle_error_pct 5.46, 7.28 and 4.00 %), and the stretch rows of
   20 % hold at every corner (loop bench, signoff sim of commit 6e820a9 at ss and of 8f1177e at tt and ff,
   144 cycles, schematic). The bench now compares settling times whatever the overshoot, and only the peak
   comparison needs more than 1 ps of overshoot.

Criterion later after an exact step
   Without the preset error, which used to cancel part of the overshoot, the error decays with about the
   filter zero's time constant, slowest at ss where R and C are 20 % high (zero at 0.85 MHz). The criterion
   first held at compared edge 109 at tt and ff and 119 at ss, where the last two 20-cycle means were still
   0.88 ps apart after 130 edges. The loop now runs 153 cycles, the 139 compared edges that ss needs plus
   one 20-cycle window, so the static phase error is taken about 1 ps nearer its final value than the 14.52
   ps of the 144-cycle run at ss (12.86 ps at tt, 13.45 ps at ff). pll_ctrl's lock rises 64 clean cycles
   after the first compared edges (about compared edge 69) and the criterion needs it high over both
   windows, so no start brings the first hold much below edge 109 or the transient far below 125 cycles.

Offset runs of one cycle
   The pump's offset runs took their charge over two settled reference cycles of a 12.6 ns run at 1 ps. In
   the nominal run and the 20 seeds of the loop bench at ss the cycles from 4.5 and 8.5 ns carried the same
   charge within 0.12 %, under 0.01 ps of offset at 24.3 µA. The offset runs, the pump bench's settled run
   and the model bench's on-time runs then took one settled cycle, stopping at 8.6 ns (the on-time runs
   later went to one edge, told under "One-edge on-time runs"). The loop bench's 21 offset runs then cost
   374 and 365 s at tt and ff against 486 s at ss with two cycles, and the seed shift stayed at 3.02 and
   3.27 ps (3.03 and 3.27 ps in the clean-clone CI run of commit 338f31b).

Loop-gain bench
   The passive-crossing rows ran the whole model bench (about 550 to 710 s a point), and the filter fault
   reran its phase-margin row at every corner. The loop-gain bench (`python3 bench/loop.py loopgain`) makes
   only the same block runs and filter fit and takes bandwidth and phase margin from the same transfer. At
   the ss crossing it gives 61.81° and 7.12 MHz at -40 °C and 60.21° and 6.25 MHz at 125 °C, the model
   bench's figures in the clean-clone CI run of commit 338f31b, for 122 to 144 s of CPU a point (signoff
   sim of the bench code of commit b48f635, schematic). The filter fault now aims at this bench's
   low-passive phase-margin row, two points, and is caught with 29.5° at 125 °C (signoff sim on a patched
   copy of that commit).

Oscillator sweep of the present ring
   The bench's pairs came from a tt sweep that predated the standby cut's stack switch.
   scripts/osc_sweep.py (make osc-sweep) was run again at tt, ss and ff on the present ring (commit
   f22b138, 548 runs a corner at 2 ps, 9840, 10544 and 8702 s of CPU on eight workers, 66 minutes of wall
   time, doc/osc_sweep.csv). Its overlaps for the bench's pairs are the tt 25 °C, ss -40 °C and ff 125 °C
   columns of the table under "Oscillator pairs of range 11 alone". Each range's least pair was already
   among the bench's six, so the pairs stayed. Those of ranges 00 and 01, with more than three times range
   11's overlap, could have gone (four of 26 runs a point) but were kept because the bench printed each
   range's least. One run of 1644 (range 11, band 47 at 0.465 V at ss) stopped with "timestep too small" at
   the first time point (node xbias.xswitched.nand_mid), a case of timestep_stall. A band that misses its
   last counted rise is now rerun from its first counted rise to two periods past the last, not for a 1 GHz
   ring (19 ns). The low end at tt took 36.6 s of CPU so, against about 52 s for a rerun to 19 ns by the
   rate of its first run (an estimate, not a run).

Sign-off CPU, first attempt
   The clean-clone CI run of commit 7d1b372 took 83 min 33 s on 8 cores and 8.7 hours of CPU. With the
   loop-gain bench, the one-cycle offset and on-time runs, the sized rerun of slow rings, the relock row at
   ff read from ff's own model run and every bench but the loop under nice, and with the two start runs and
   153 loop cycles added, the clean-clone CI run of commit 6fbf664 passed in 52 min 48 s and 331 min of CPU
   (328.7 min user, 2.7 min sys). The spec group took 2303 s and about 17,600 s of bench CPU (loop 7145 s,
   oscillator 3079 s, model 2187 s, standby 1708 s, buffer 1677 s, pump 995 s, loop-gain 526 s, flow and
   logic 272 s), the faults 840 s and about 2150 s, 1645 s of it the buffer fault's six points. That is 5.5
   hours against 4, so ci_time stays open. The loop's three transients are 4534 s, and the criterion holds
   no earlier than about compared edge 109 whatever the start ("Criterion later after an exact step"). The
   band search (10 to 11 ring runs of 12 to 15 s at 24 bench and 8 fault points) is about 4300 s. Levers
   not yet taken: the specification's two-run form for the loop, which would save about 1000 s a corner, a
   buffer fault aimed at fewer points and the oscillator pairs of ranges 00 and 01. A criterion needing
   lock high over its last window only would end the loop about 20 cycles sooner, but it eases a gate and
   was not made.

Sign-off CPU, second attempt
   The clean-clone CI run of commit 9fc8c7d passed (spec group 32 of 32 in 1692 s, faults 4 of 4 in 890 s)
   in 43 min 24 s and 239.9 min of CPU (237.6 min user, 2.2 min sys) on 8 otherwise idle cores, against 52
   min 48 s and 331 min for commit 6fbf664. The benches printed about 13,600 s of CPU: loop 4550 s (1500 to
   1534 s a corner in the two-run form, against 2327 to 2410 s whole), buffer 1785 s, standby 1560 s,
   oscillator 1277 s, model 1228 s, pump 819 s, loop-gain 421 s, and the faults 1738 s for the buffer and
   225 s for the filter. The cut came from the loop's two-run form (about 900 s a corner), the six-period
   ring block runs (about 30 s a bench point), the oscillator pairs of range 11 alone (about 300 s a
   point), the model bench's kicks two cycles apart and one-edge on-time runs (about 180 s a point), five
   standby windows, shorter one-edge pump runs and the buffer runs at 2 ps, while the junction terms and
   the 10-cycle start added a little everywhere. That is inside 4 hours by 0.1 min, no margin, and 13
   minutes over the 30-minute aim, so ci_time stays open. The largest costs left are the buffer bench and
   its fault (3523 s together, twelve band-search points and 20 seed runs), the loop's offset runs (about
   400 s a corner, 21 runs of 8.6 ns at 1 ps, where the pump bench's one-edge runs of 0.8 ns give the same
   offsets within 0.05 ps), its two start runs (about 320 s a corner) and the standby deck (about 310 s a
   corner). The loop bench's wall time, about 25 minutes beside the rest, sets the sign-off's.

Loop bench in the two-run form
   The whole transistor loop took 2327 to 2410 s of CPU a corner (clean-clone CI run of commit 6fbf664),
   beyond the 30 minutes a corner after which the specification lets two runs stand in its place. The loop
   bench now makes those two runs, and `make loop-whole CORNER=X` (LOOP_FORM=whole) still runs the whole
   loop. The settling run has pll_ctrl in d_cosim and every block on transistors but the ring and the two
   dividers, which become one behavioural count of ring cycles (`bench/behavioural.sp`). The count runs
   from the divider's release along the line through the block runs' preset (5 GHz there, Kvco from the
   runs at vmid ± 50 mV), and fb rises each time it passes a multiple of N. The output buffer, outside the
   loop, is left out. A short run with the count cleared to 0 gives its first error, so that the count held
   in reset places the 100 ps step exactly. This run gives the criterion, lock time, preset error and model
   comparison over the whole loop's cycles (153, now 155 with the 10-cycle start). The held run is the
   whole core on transistors from the exact preset, for ten compared edges, started in lock 10 ps from the
   settling run's lock phase towards ref. The release can't place so small an error (its wait to the taken
   ring edge is at least 30 ps), so the run keeps the start run's release and moves the reference from the
   first compared edge on, later or earlier. It checks the count (20 ring edges each fb period), every edge
   within 25 ps, and a correction of the right sign (the ten errors follow the settling run's step response
   towards a lock phase within 25 ps with at most 2 ps rms left). locked needs these and the settling run's
   criterion, static_phase_error_ps is the magnitude of the transistors' fitted lock phase plus the pump's
   worst seed shift, and power_mw is the held run's mean over its ten cycles.

   The count's fb edge was first a tanh of gain 20 behind 1 kΩ and 20 fF (about 60 ps from 20 to 80 %). The
   settling run then locked 28.9 ps early against 9.8 ps for the whole loop, the held run fitted its lock
   phase at -9.93 ps, and the settling response overshot by 17.9 ps against the model's 13.4 ps
   (peak_error_pct 25.4 %, loop bench at tt, signoff sim before the edge was fitted, schematic). The
   detector's null follows the fb edge, so the count's edge is now fitted to the transistor divider's from
   the exact start run (11.66 ps from 20 to 80 % at tt), through 100 Ω. At tt (signoff sim of commit
   411314f with the six-period ring runs, schematic) the settling run then locked at -9.12 ps, the
   criterion first held at compared edge 109 as in the whole loop, the start error was 99.35 ps and the
   preset error +0.0003 %. The held run started at 0.71 ps, fitted its lock phase at -8.67 ps with 0.14 ps
   rms left, and counted 20 ring edges in every fb period. Against the whole loop at tt (CI run of commit
   6fbf664) it gave locked 1 (1), static phase error 11.69 ps (12.80 ps), 2.047 mW (2.047 mW), overshoot
   15.18 ps (15.25 ps), settle_error_pct 4.41 % (4.92 %), peak_error_pct 11.92 % (13.70 %) and 1306 s of
   bench CPU (2410 s): block runs 103 s, start runs 266 s, short and settling runs 37 and 323 s, held run
   233 s and 21 offset runs 344 s. The whole loop was not run again at ss and ff on these circuits. Its
   last results are from the CI run of commit 6fbf664 (locked at every corner, static phase errors of
   12.80, 14.16 and 13.44 ps, 2.047, 1.464 and 3.058 mW).

Held run's reference moved either way
   In the clean-clone CI run of commit 72e3eae the loop bench at tt stopped before its held run. The start
   run's untouched first error was -322.5 ps, and a start 0.8 ps from lock needed a delay of -323.3 ps
   while the bench could only delay the reference. The divider's first fb edge can fall either side of the
   compared reference edge, depending on which ring edge the divide-by-2 takes, so the reference from the
   first compared edge on now comes up to a quarter period late or early (275.8, 187.6 and 176.1 ps late at
   tt, ss and ff in the CI run of commit 9fc8c7d).

Offset runs' operating point
   With the junction terms the loop bench's offset run of seed 2 at ss failed its operating point
   ("timestep too small" at xbias.xswitched.en_b after dynamic gmin, true gmin and source stepping, signoff
   sim of commit 8bf2b6b, schematic). The deck started with gmin stepping (noopiter) because Newton had
   diverged at some presets at ss -40 °C before the junction terms. On the present cells (bias, detector,
   pump and filter of commit 1dbda8f, offset deck for the nominal run and seeds 1 to 20) gmin stepping
   first failed once in 21 at ss (seed 1), and Newton first converged in 21 of 21 at each of tt, ss and ff.
   The offset runs, the pump bench's one-edge runs and the model bench's on-time runs now take the default
   order, Newton first with gmin and source stepping behind it.

Buffer duty with the junction terms
   In the clean-clone CI run of commit 72e3eae, the first with the junction terms and the buffer's park at
   Rf's midpoint, the buffer bench gave 48.92 to 53.19 % over its six points and duty_high missed at ss 125
   °C (seed 15), every nominal run about a point higher than in the run of commit 6fbf664. The third
   stage's nmos is now four fins short of its pmos instead of three, so c3 falls later and the output rises
   later. On the same decks outside the bench the nominal duty fell by 0.90 to 1.39 points (51.32 to 49.93
   % at ss 125 °C, 49.53 to 48.63 % at ff -40 °C), and the buffer bench at ss (signoff sim of commit
   b6edbba at 1 ps, schematic) gives 48.82 to 51.58 % at -40 °C and 48.83 to 51.86 % at 125 °C.

Start deck's operating point with xin parked low
   In the clean-clone CI run of commit 661bc31 the loop bench at ss stopped in its first start run, whose
   operating point failed after gmin and source stepping ("trouble with node ref_a"). The buffer's third
   stage had just gone to four nmos fins and the park holds xin at vss, but the start deck's node sets
   still named only y, c2, c3 and clk_out. The deck converged with xin set to vss beside them, with no node
   sets at all, and with the halves of Rf set too. With xin set, both start runs at ss converged, and those
   of tt and ff from the same CI run still did (decks of that run cut to 20 ps, schematic), so the node
   sets now include xin at vss. These are single draws at the three corners, not counts over the crossings
   (see loop_operating_point).

Buffer runs at 2 ps
   The buffer bench's 20 seed runs took 1 ps steps (about 9.5 s of CPU each) and, with the planted buffer
   fault, run at twelve points in sign-off. The nominal run and seeds 13 and 15 (the lowest and highest of
   most points) at all six points of the clean-clone CI run of commit 72e3eae, rerun at 2 ps outside the
   bench, agreed in duty within 0.0016 points (51.3189 and 51.3203 % for the nominal run at ss 125 °C, the
   largest difference) against 47 and 53 % limits, so the buffer runs now take 2 ps. In the clean-clone CI
   run of commit 9fc8c7d the bench and its fault made 252 runs at 2 ps, and none stalled.

Ring block runs of six periods
   pll_ctrl's band search at every bench point makes 10 or 11 ring block runs of 12 to 15 s of CPU, each to
   6.2 ns with en at 1 ns, counting rises 6 to 16. We chose a shorter form from 82 runs of our own through
   vco_deck with every rise printed and en at 0.2 ns (tt, ss and ff at their own temperatures, schematic,
   circuits of commit 6fbf664): the ten search and tuning cases of each corner's loop bench in the
   clean-clone CI run of that commit, and codes 0 to 4 of range 11 at both window ends and both range ends
   at each corner. The 30 search runs gave the CI run's frequencies over rises 6 to 16 to all six printed
   digits, with the first counted rise at the same time after en to 1 fs, so the stopped ring's first
   nanosecond bought nothing. Periods alternate by ±0.06 to ±0.12 % because the divide-by-2 loads alternate
   edges, and the start is not over by rise 16 (the two periods from rise 6 run 0.02 to 0.08 % longer than
   the mean of rises 6 to 16), so every shorter count reads slow and even counts come nearer. Over the 30
   search runs (4.09 to 6.27 GHz) rises 6 to 10, 11, 12, 13 and 14 (4 to 8 periods) differed from rises 6
   to 16 by at most -0.040, -0.051, -0.025, -0.029 and -0.010 %.

   We hold the count to 0.03 % of rises 6 to 16. A fine count is 1.56 % of 5 GHz, so 0.03 % moves a count
   only for a ring within a fiftieth of a count of its boundary. The preset is already 0.08 to 0.12 % off
   the loop's ring before the start run takes that out, and rises 6 to 16 run up to 0.066 % slow of the
   running ring that the logic counts ("Cut switches on a weak stage"). In Kvco, a difference of two runs
   of one band, the start cancels. Rises 6 to 12, the shortest count inside 0.03 %, moved Kvco from 2.49775
   to 2.49588 GHz/V at tt, 2.18839 to 2.18772 at ss and 2.36946 to 2.36820 at ff, under 0.08 %. At range 11
   (10.1 to 14.0 GHz, 27 runs that reached rise 16) they read 0.043 to 0.075 % slow, but only the
   oscillator bench runs there, and its overlaps moved by 0.9 points at most (bands 3 and 4 of range 11
   from 89.25 to 89.43 % at tt, 49.50 to 49.74 % at ss, 92.46 to 91.58 % at ff). The range ends at 2.07 to
   2.31 GHz agreed within 3 ppm. Rise 6 came 7.5 to 8.9 periods after en, so rise 12 comes within 15
   periods. The run now stops 4.4 ns after en, reaching rise 12 down to 3.4 GHz, while the search's slowest
   trial is band 32 of the kept range at vmid (4.09 GHz at ss). A slower ring is rerun as before, so the
   low range end takes 4.6 ns and a rerun about 9.2 ns, against 6.2 and about 13 ns. None of the 88 runs
   (the 82, three of the old form and three of the new) stalled, nor the oscillator bench's 24 at tt below.
   The buffer bench keeps its ten cycles from rise 6, about 3.7 ns after en at the preset. A search run at
   the preset band at vmid took 14.3, 14.1 and 11.6 s of CPU at tt, ss and ff in the old form and 10.4,
   11.0 and 9.6 s in the new (3115 against 2315 time points, side by side on a loaded machine), about 2 s
   of each being the operating point. That is about 30 s a bench point, some 1000 s over the 32 points (an
   estimate from these runs, not a sign-off run).

Oscillator pairs of range 11 alone
   The oscillator bench judged six band pairs, the least of each range in the sweep (doc/osc_sweep.csv) and
   two more of range 11. It prints only each range's least, so the table takes every pair's overlap (%)
   from its ring runs' logged frequencies through the bench's overlap function (clean-clone CI run of
   commit 6fbf664, schematic). Its ss -40 °C and ff 125 °C points give the sweep's figures exactly, and the
   tt 25 °C column is from the sweep alone.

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

   Bands 1 and 2 and bands 3 and 4 of range 11 take turns at the least within 8 % of each other. Bands 0
   and 1 keep at least 1.30 times the least, range 10 at least 1.46 times and ranges 00 and 01 at least 2.4
   times, and in the sweep every other pair at least 1.25 times (range 11, bands 5 and 6 at ff). The
   junction areas being added move every band by some per cent, but a larger fixed load shrinks the steps
   at codes 0 and 3 alike and moves their ratio by a few per cent, far short of the 30 % that would put
   bands 0 and 1 at the least. The bench therefore judges bands 1 to 2 and 3 to 4 of range 11 alone, 10
   ring runs a point instead of 24, and prints overlap_range11_pct as its only range figure, with the range
   ends as they were. At tt (signoff sim of this change with the six-period block runs, schematic) it gave
   89.34 % at -40 °C and 75.27 % at 125 °C against 88.99 and 75.41 % in the CI run, with the same pairs at
   the least. f_high moved by -0.06 % and f_low by under 0.01 %. CPU was 154.6 and 146.7 s against 487.2
   and 456.8 s, and 45.2 and 42.7 s against 59.3 and 56.2 s at the doubled-wire points. The sweep should be
   run again with the junction areas in, and the test of the bench's pairs against it will tell if another
   pair comes near the least.

Junction areas
--------------

Every device line gives its source and drain junction area and perimeter (ASEJ, ADEJ, PSEJ, PDEJ). The
kit's cards run BSIM-CMG with BULKMOD = 1 and an empty junction section, so the model's own CJS (5e-4 F/m²)
and CJSWS (5e-10 F/m) apply, and a device without the terms has no junction capacitance or leakage. A 20 nm
gate on the 54 nm gate pitch leaves 34 nm of diffusion on a 7 nm fin, so we take 238 nm² and 82 nm for each
fin's source or drain (the cards' TFIN of 6.5 nm would give a perimeter of 81 nm). Each netlist in spice/
states them as ``fin_area`` and ``fin_perimeter`` in one ``.param`` line, because signoff builds every
cell's netlist from its own file without ``.include``. Every term is written from the line's own fins
(``adej={224*fin_area}``), and the benches' Python takes the same form from ``pllbench.netlist``.

The inner node of a series stack is one diffusion and is counted once. Such a node is no port and reaches
the source or drain of exactly two devices of one type and bulk, and otherwise only gates and capacitors.
The wider device carries it and the other gets 0 on that side, the first listed when both are as wide
(Nbase_top carries base_mid, shared with Nbase_bot in the ring). The netlists hold 101 such nodes.
``scripts/junctions.py`` writes the terms by this rule, and tests/test_junctions.py fails on any device
line of spice/, bench/ or a generated deck that lacks them or does not follow its fins.

Nearly all of it is sidewall. One nmos_lvt of 100 fins at tt (drain at 0.35 V, gate and source at 0 V) gave
1.13 fF of drain capacitance at 1 GHz without the terms and 4.85 fF with them, 0.012 fF of it the area term
at zero bias (AC run of the device alone, schematic). At 0.037 fF a fin a ring stage node (324 drain fins)
gains about 12 fF, each starve node (382 fins) about 14 fF and vp about 43 fF (arithmetic, not runs).

The table compares the first runs on the new netlists (signoff sim of commit c9984e0, schematic) with the
clean-clone CI run of commit 6fbf664, which had no junction terms. The loop, standby, pump, buffer and
model benches, the oscillator bench at ss and ff and the loop-gain bench at ff were not run on the new
netlists in this branch.

===================================  =======  =======  =======  =======
Figure                               -40 °C   -40 °C   125 °C   125 °C
                                     6fbf664  c9984e0  6fbf664  c9984e0
===================================  =======  =======  =======  =======
Loop-gain bench, ss, R and C -20 %
Kept range and band                  00, 24   01, 20   00, 24   01, 16
Ring at vmid (GHz)                   5.048    5.053    5.143    5.116
Kvco (GHz/V)                         2.405    1.346    2.100    1.088
Icp at code 8 (µA)                   26.43    35.01    25.71    28.10
Bandwidth (MHz, 6 to 15)             7.12     5.55     6.25     4.03
Phase margin (°, at least 55)        61.81    58.07    60.21    51.58
Crossover over zero                  2.61     2.02     2.31     1.46
CPU of the block runs (s)            143.2    149.6    131.4    128.6
Oscillator bench, tt
Low end (GHz, at most 3.0)           2.118    2.078    2.200    2.124
High end (GHz, at least 6.0)         12.669   7.283    12.133   7.049
High end, wires doubled (GHz)        12.571   7.275    12.039   7.040
Least overlap (%, at least 20)       89.0     409.2    75.4     338.8
Least pair, range 11 bands           3 and 4  0 and 1  1 and 2  0 and 1
CPU of the ring runs (s)             487.2    417.5    456.8    385.2
===================================  =======  =======  =======  =======

The fixed junction capacitance on every ring node slows the ring at every code and shrinks the bands' share
of the node. At tt the top end falls to 0.58 of what it was, the low end moves by 2 to 4 %, and the overlap
of neighbouring bands grows about 4.5 times. The same ratio at ss 125 °C would leave the top end near 6.3
GHz against the 6.0 GHz floor (arithmetic from the tt runs, not a run). The oscillator bench's pairs
(doc/osc_sweep.csv, not rerun) and the logic bench's tuning table (tests/cases/ring_tuning_tt.csv) are of
the ring without junctions, and the junctions' leakage in standby was not measured.

Loop gain at the slow low-passive crossing with junctions
   With the junction terms the loop-gain bench at ss with R and C at -20 % misses the bandwidth row at both
   temperatures and the phase margin at 125 °C (table above). The search keeps the highest range not fast
   at mid band, and the slower ring is no longer fast on range 01, so it keeps range 01 where it kept 00
   and the stages run at more current for the same frequency. Kvco follows f·gm_t/I and falls by 44 and 48
   %. The pump's range-01 current makes up only part of that, so Icp·Kvco falls by 26 and 43 % and the
   crossover moves from 2.31 to 1.46 times the filter's zero at 125 °C. The same command ran the two points
   with R and C at +20 %, which no row judges at ss. At -40 °C the preset fell at 0.188 V, outside the 0.2
   V window from either rail, and the bench stopped. At 125 °C it kept range 11, band 21, with 0.794 GHz/V,
   4.19 MHz and 64.26°. The ring was mended for it ("Ring mend for the junctions", below), and both rows
   meet again.

Ring mend for the junctions
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The junction terms (commit c9984e0) slowed the ring, nearly all of it through the band capacitors whose
bit is low. Without the terms an off capacitor's channel followed the ring node (band5_1 swung from 0.36
to 0.88 V at range 11, band 0) and carried almost no charge. The junctions of the capacitor and its
switch, three diffusions a fin, now hold the channel near vdd (0.60 to 0.75 V in the same run), so the
capacitor loads the node through its gate overlap at every code where its bit is low. We split the loss
with ring runs with the vco's terms set to zero by group (own decks made from the osc bench's) and with an
AC run of one stage node, whose deck holds ring2 with its drivers and starve devices, the next stage's
gates, the node's band cells and its wire (mean over the node at 0.05 to 0.65 V). The AC run is at 10 GHz
because at 1 GHz the keeper still holds a channel without junctions, which hides the effect.

.. table:: Range 11, band 0 at vmid and tt -40 °C by the vco's junction terms (netlists of c9984e0, schematic)

   ======================================================  =======
   Terms in the vco                                        f (GHz)
   ======================================================  =======
   None                                                    12.669
   Band capacitors, switches and keepers only              7.768
   Stage devices only (inverters, starve devices, parks)   11.573
   Every other device only                                 12.668
   All                                                     7.283
   ======================================================  =======

.. table:: Stage node capacitance at 10 GHz, tt 27 °C, by band code (fF, own deck, schematic)

   ========================  ======  =======  =======  =======
   Netlist                   Code 0  Code 24  Code 32  Code 63
   ========================  ======  =======  =======  =======
   Without junction terms    78.8    120.7    134.7    187.6
   With them (c9984e0)       122.1   152.1    not run  200.7
   Mended (bf6cb4b)          98.1    124.1    132.8    166.4
   ========================  ======  =======  =======  =======

The stage devices' drains add 13 fF at every code, and each off capacitor fin about 0.010 fF (30 fF at
code 0). The 368-fin fixed load is worth only about 14 fF, at the 0.038 fF a fin that an on capacitor adds
in the same runs, so removing it alone could not give back the centre codes. The mend has three parts:

- The fixed load (Nload_1 to Nload_3) is gone. It kept one code step at range 11's fastest bands within
  the tuning's span ("Band overlap at the fastest codes of range 11"), and the off capacitors now do that.
- The band step is 40 fins instead of 46 (capacitors and switches of 40 to 1280 fins, keepers unchanged),
  so that the centre codes get their old capacitance back.
- The tuning resistors are 2.0 kΩ instead of 2.25 kΩ.

We sized the step on the run that decides the range at the slow low-passive crossing, where the search
keeps range 00 only if range 01, band 32 is fast at vmid. At ss with R and C at -20 % and 125 °C that run
gave 5.624 GHz without junction terms (loop-gain bench, 6fbf664), 4.501 GHz with them (c9984e0), 5.076 GHz
without the fixed load and 5.614 GHz with the 40-fin step as well (own ring runs, schematic). The smaller
step moves the ends of the band range the other way, so the low end is now 2.52 to 2.78 GHz and the top
end 7.80 to 11.27 GHz (oscillator bench below).

With the junctions f also rises a little less than in proportion to the stage current. At bf6cb4b the
search at ss with R and C at -20 % kept range 00 again (bands 20 and 21), but Kvco was 8.6 % and 8.7 %
below its old value (2.198 and 1.918 GHz/V, loop-gain bench), which left 6.03 MHz at 125 °C. As a share
of f per volt that is 0.381 at 125 °C against 0.408 before the junctions. The same band at ss 125 °C
without the stage devices' junctions gave 0.403 (2.201 GHz/V at 5.46 GHz), so the loss is in those
junctions, and with the resistors at 2.0 kΩ it gave 2.020 GHz/V (own ring runs, schematic). The smaller
resistor raises the fast crossing too. At ff with R and C at +20 % and -40 °C the bandwidth rose from
13.19 MHz (bf6cb4b) to 14.19 MHz (4ee48c2), so each crossing now keeps about 5 % from its limit, where
before the junctions they kept 4 % at ss and 13 % at ff.

At ff with R and C at +20 % the search now keeps range 10 where it kept 11. The mended ring matches the
old one at code 32 at ss but is about 10 % faster there at ff (range 11, band 32, vmid, -40 °C: 5.330 GHz
at 4ee48c2 against 4.833 GHz at 6fbf664, loop-gain bench), so range 11 is fast at mid band. The pump's
current follows the range, so Icp·Kvco is close to its old value (90.9 against 83.1 µA·GHz/V, -40 °C).

.. table:: Loop-gain bench, R and C at -20 % (ss) and +20 % (ff), Icp at code 8, schematic. BW 6 to 15 MHz, PM at least 55°

   ======  ====  =======  =======  =====  =======  =====  =====  =====  =========  =====
   Corner  °C    Commit   Range,   Ring   Kvco     Icp    BW     PM     Crossover  CPU
                          band     (GHz)  (GHz/V)  (µA)   (MHz)  (°)    over zero  (s)
   ======  ====  =======  =======  =====  =======  =====  =====  =====  =========  =====
   ss      -40   6fbf664  00, 24   5.048  2.405    26.43  7.12   61.81  2.61       143.2
   ss      -40   c9984e0  01, 20   5.053  1.346    35.01  5.55   58.07  2.02       149.6
   ss      -40   4ee48c2  00, 20   5.060  2.321    26.39  6.90   61.40  2.53       156.2
   ss      125   6fbf664  00, 24   5.143  2.100    25.71  6.25   60.21  2.31       131.4
   ss      125   c9984e0  01, 16   5.116  1.088    28.10  4.03   51.58  1.46       128.6
   ss      125   4ee48c2  00, 21   5.035  2.021    26.93  6.29   60.31  2.33       133.9
   ff      -40   6fbf664  11, 30   5.058  1.955    42.51  13.09  59.29  9.43       132.7
   ff      -40   4ee48c2  10, 23   5.037  2.536    35.84  14.19  58.05  10.17      149.1
   ff      125   6fbf664  11, 31   5.058  1.678    42.73  11.45  61.00  8.39       118.2
   ff      125   4ee48c2  10, 23   5.032  2.243    36.65  13.01  59.30  9.43       140.6
   ======  ====  =======  =======  =====  =======  =====  =====  =====  =========  =====

The same commands ran the points that no row judges. At ss with R and C at +20 % the search kept range
01, band 13 at both temperatures (8.40 and 7.92 MHz, 63.81° and 64.13°), where at c9984e0 the preset at
-40 °C had fallen outside the window. At ff with R and C at -20 % it kept range 01, bands 30 and 32 (12.17
and 10.69 MHz, 65.09° and 64.83°).

.. table:: Oscillator bench (schematic). GHz, low end at most 3.0, high end at least 6.0. Overlap in %, at least 20

   ======  ====  =======  =====  =====  =============  =======  ========  =====
   Corner  °C    Commit   Low    High   High end,      Least    Range 11  CPU
                          end    end    wires doubled  overlap  pair      (s)
   ======  ====  =======  =====  =====  =============  =======  ========  =====
   tt      -40   6fbf664  2.118  12.67  12.57          89.0     3/4       487.2
   tt      -40   4ee48c2  2.588  9.539  9.525          360.0    0/1       376.3
   tt      125   6fbf664  2.200  12.13  12.04          75.4     1/2       456.8
   tt      125   4ee48c2  2.629  9.161  9.147          300.7    0/1       344.5
   ss      -40   6fbf664  2.074  11.43  11.32          49.5     3/4       485.0
   ss      -40   4ee48c2  2.518  8.163  8.150          302.1    0/1       373.6
   ss      125   6fbf664  2.139  10.82  10.73          40.2     1/2       432.7
   ss      125   4ee48c2  2.535  7.801  7.788          253.6    0/1       326.6
   ff      -40   6fbf664  2.196  14.07  13.97          116.9    3/4       495.5
   ff      -40   4ee48c2  2.696  11.27  11.25          361.3    0/1       371.4
   ff      125   6fbf664  2.312  13.62  13.53          92.4     3/4       371.1
   ff      125   4ee48c2  2.785  10.86  10.84          294.9    0/1       347.5
   ======  ====  =======  =====  =====  =============  =======  ========  =====

The least overlap is now between bands 0 and 1 of range 11 at every corner and temperature, three to six
times what it was. The next pairs are close behind (block logs of the same runs): at ss 125 °C bands 1/2
give 260.6 % and 3/4 give 279.1 %, at tt 125 °C 309.1 and 330.2 %. The low end keeps 7 % from its 3.0 GHz
limit at ff 125 °C, where it kept 23 %. The top end at ss 125 °C with the wires doubled is 7.79 GHz.

On the branch the loop, standby, pump, buffer, model and logic benches, the vco and wake testbenches and
the oscillator sweep were not run on the mended ring. After the merge every bench ran in the clean-clone CI
run of commit 9fc8c7d (below), the logic bench's tuning table was made again from the mended ring (commit
21741d8), and make wake-run ran at tt and 125 °C (commit 1bd2def). The vco testbench's keeper settling
with the channel's junctions and the sweep were not run (see "Oscillator sweep of the ring with junctions").

What the junction terms cost each block
   Sign-off of the clean-clone CI run of commit 9fc8c7d (junction terms, mended ring, pump offset mend and
   buffer duty mend) against 6fbf664 without junction terms, old to new (schematic, loop and standby benches):

   ======================================  ================  ================  ================
   Figure                                  tt                ss                ff
   ======================================  ================  ================  ================
   Range and band kept at 5 GHz            01, 24 to 01, 22  01, 20 to 01, 13  01, 28 to 01, 32
   Ring at vmid in that band (GHz)         4.928 to 5.040    5.050 to 5.060    4.985 to 5.030
   Kvco in that band (GHz/V)               2.498 to 2.534    2.188 to 2.147    2.370 to 2.445
   Locked power, buffer included (mW)      2.047 to 2.028    1.464 to 1.474    3.058 to 3.052
   Standby power (µW)                      21.49 to 20.98    15.07 to 14.60    96.29 to 91.09
   Static phase error (ps)                 12.80 to 15.79    14.16 to 14.42    13.44 to 17.25
   ======================================  ================  ================  ================

   The search keeps the same range at every corner and a band within eight codes, and Kvco is within
   3.2 % of its old value. The locked power moved by under 1 %. The junctions add capacitance but the ring
   now carries no fixed load, and a 5 GHz ring's power follows its total switched capacitance. The
   standby power fell by 2 to 5 %, which was not traced. The static phase error grew because the pump's
   seed shift about doubled (see "Pump offset with the junctions"). The locked power of 6fbf664 is the
   whole loop's over its last 20 cycles, that of 9fc8c7d the held run's over its ten, both in lock.

Pump offset with the junctions
------------------------------

The junction terms moved the detector and pump's static offset at ss from -6.8 to -17.6 ps, and the
static_phase_error row failed there. We ran the loop bench's pump offset deck on its own at ss (-40 °C,
code 8, range 01, vctrl held at 0.305 V, nominal) with one set of devices at a time stripped of its terms
(own runs on the circuit of commit 21741d8, schematic, 14 to 18 s of CPU each). The offset is the charge
of one aligned cycle over 24.3 µA.

.. table:: Aligned offset at ss by the devices that keep their junction terms (schematic)

   ============================================================  ==============
   Junction terms                                                Offset (ps)
   ============================================================  ==============
   Everywhere                                                    -17.58
   Nowhere                                                       -6.78
   Everywhere but the detector                                   -13.52
   Everywhere but the pump                                       -9.11
   Everywhere but the pump's source array (psum)                 -14.32
   Everywhere but the steering switches (psum and nsum)          -15.91
   Everywhere but the code switches or the sink units (nsum)     -17.11
   Everywhere but the parks, the break or its twin               -17.47 or more
   ============================================================  ==============

The detector's up and dn edges stay within 0.7 ps of each other with and without the terms, so the offset
is in the pump, mostly on psum. The pmos steering pair had Nupoff on up and Nupon on upb, one inverter
later, so it broke before it made at the start of a pulse (up rose 31.7 ps after ref, upb fell at 39.3
ps). The source array charged psum in the gap, and all of that charge reached vctrl once Nupon turned on.
Without the terms psum rose to 0.634 V and the array left saturation and delivered less. With its 47 fins
of drain and source on psum (about 1.7 fF) psum rose only to 0.547 V and the array kept its current. The
dn pair makes before it breaks at the start and breaks at the end, so its gap charge comes from dump,
never from vctrl. The detector's own terms add to this because its slower edges widen the gap and pulse.

The fix (b64901f) drives Nupoff from its own inverter of upb (Nupd in the pump's netlist, 4 and 3 fins
like the detector's upb inverter), so the up pair overlaps at the start and breaks at the end, as the dn
pair does. The detector, the parks and the standby state are unchanged, since upd is low whenever up is
low. The inverter at 2 and 1 fins gave -5.44 ps at ss and -9.95 ps at ff (own deck), no better than 4
and 3.

.. table:: Pump bench, signoff sim (schematic)

   =============================  =======  =======  =======  =======  =======  =======  =======
   Figure                         ss       ss       ss       tt       tt       ff       ff
                                  6fbf664  21741d8  b64901f  6fbf664  b64901f  6fbf664  b64901f
   =============================  =======  =======  =======  =======  =======  =======  =======
   static_offset_ps_nominal       -6.825   -17.579  -4.827   -6.332   -7.620   -7.169   -9.908
   static_offset_ps (worst seed)  9.885    23.691   12.053   9.559    14.670   10.808   16.533
   offset_seed_shift_ps           3.059    6.112    7.226    3.227    7.050    3.640    6.625
   reset_pulse_ps                 33.48    43.75    43.58    29.21    37.24    26.62    33.06
   dead_zone_ps                   0.0      0.0      0.0      0.0      0.0      0.0      0.0
   spur_dbc (worst seed)          -90.80   -84.35   -89.51   -87.31   -85.39   -84.75   -81.77
   CPU (s)                        349.1    248.7    250.3    337.2    229.5    308.6    217.3
   =============================  =======  =======  =======  =======  =======  =======  =======

Commit 6fbf664 is the clean-clone CI run without junction terms, 21741d8 has the terms and the old pair,
and b64901f has the mend. The pump bench at tt and ff was not run on 21741d8. Our own deck at ff (125 °C,
vctrl at 0.355 V) gave -16.27 ps before the mend, -9.55 ps after and -5.91 ps without any junction terms.

Two effects of the terms remain. The nominal offset now falls from ss to ff, where before it was flat.
Dump sits above vctrl by the balancing amplifier's offset (38 mV at ss and 83 mV at ff in our deck), and
psum and nsum step by about that much at every switch, so we expect their junction capacitance to move
charge into vctrl, most at ff. That share was not separated by a run. The seed shift doubled with the
terms, from about 3 to 6 to 7 ps, and was already 6.1 ps at ss before the mend. The loop bench was not run
on the mend, so the static_phase_error row is not yet measured again. By the pump bench's nominal offset
and seed shift it should come to about 12 ps at ss, 15 ps at tt and 17 ps at ff against its 25 ps. The
reset pulse grew with the detector's own terms and the mend left it there (43.75 and 43.58 ps at ss).

The cp testbench at ff and 125 °C with the pump disabled gave the same leakage into vctrl before and after
the mend, 0.075, -0.035 and -0.298 nA at 0.2 V, mid-rail and vdd - 0.2 V, against C1's 0.9 nA. Its
aligned net charge at code 8 and mid-rail fell from 17.75 to 14.08 ps of the pump current, and its idle
power moved from 55.94 to 55.98 µW (own runs of that testbench, commits 21741d8 and b64901f, schematic).

Oscillator sweep of the ring with junctions
   scripts/osc_sweep.py (make osc-sweep) ran again at tt, ss and ff on the mended ring (commit 937d54c,
   circuits of 9fc8c7d, 548 block runs a corner at 2 ps, doc/osc_sweep.csv, schematic). The table gives
   the ring at vmid (GHz) and the three least overlaps, all between low bands of range 11. Range 10 keeps
   at least 434.6 %, range 01 728.5 % and range 00 1169.8 %. The tuning curves (doc/tuning_curves.png,
   make tuning-curves) are drawn from this sweep.

   ======  =======  ===========  ==========  =======  =======  =======  ==========
   Corner  CPU (s)  Range 00,    Range 11,   0/1 (%)  1/2 (%)  2/3 (%)  Band kept
                    band 63      band 0                                 (range 01)
   ======  =======  ===========  ==========  =======  =======  =======  ==========
   tt      7822     2.597        9.343       345.7    354.2    362.7    22
   ss      7522     2.518        8.161       302.0    308.5    314.4    13
   ff      5658     2.785        10.85       295.8    302.5    309.2    32
   ======  =======  ===========  ==========  =======  =======  =======  ==========

   The bands the search kept are those of the sign-off run. The oscillator bench judged bands 0/1, 1/2
   and 3/4 of range 11 and now judges 0/1, 1/2 and 2/3, the sweep's three least, which also takes two
   ring runs off each point. The nearest pair it leaves out is 4/5, at 1.08 times the least at tt and ss
   and 1.10 times at ff, where the ring before the junction terms kept 1.25 times. Range 11's low bands
   overlap within 10 % of each other, so no short list of pairs keeps well clear of the rest. The bench's
   1.2-times clearance test therefore fails and stands as a listed miss (osc_pair_clearance). Every pair
   is still more than 14 times the 20 % that band_overlap asks. One run of 1644 stopped: range 00, band
   54 at 0.465 V at ss, "timestep too small" at 7.459 ns (node vrange1#branch). It is a case of
   timestep_stall at a code that no CI bench runs, and the sweep's command returned 1 for it.

Sign-off CPU on the final circuits
   The clean-clone CI run of commit 98e108d passed (SIGNOFF PASS, spec group 32 of 32 in 1852 s, faults 4
   of 4 in 1055 s) in 49 min 16 s and 274.7 min of CPU (272.3 min user, 2.4 min sys) on 8 cores with
   nothing else on the machine. It has the circuits of commit 9fc8c7d, whose run took 43 min 24 s and
   239.9 min. Its benches differ only in the oscillator bench's pairs, a node set in the model bench's
   ring noise deck and a rerun of an offset run whose operating point fails, which no run of it needed.
   Its results tables, made again from its values by scripts/datasheet_table.py, match the release run of
   commit 0e1186b at every figure.

   The benches printed about 16,330 s of their own CPU: loop 1687, 1709 and 1710 s at tt, ss and ff
   (settling runs 424 to 434 s, held runs 254 to 271 s, start runs 332 to 347 s, offset runs 452 to 458
   s, block runs 155 to 167 s), buffer 2228 s, standby 1557 s, oscillator 1396 s, model 1512 s, pump 825 s,
   loop-gain 569 s, flow 420 s and logic 13 s, and the faults 2087 s for the buffer, 310 s for the filter,
   293 s for the flow and 11 s for the logic. Against the run of 9fc8c7d the loop bench's block runs, whose
   decks did not change, took 155 to 167 s against 100 to 105 s. The loop bench rose by 12 %, the buffer
   and model benches and the buffer fault by 20 to 25 %, the loop-gain bench and the filter fault by 35 to
   38 %, and the standby and pump benches stayed within 1 %. The machine's CPU figure for the same work
   therefore moves by some 15 % between runs, more than the earlier run's margin, and ci_time is missed on
   both aims. To hold 4 hours with that spread a third attempt would have to take about a fifth, some
   3300 s, off the benches' CPU. Of the levers named under "Sign-off CPU, second attempt", the loop's
   offset runs cut to one edge would give about 300 s a corner by this run's figures, and the buffer
   bench's share was not estimated. No third attempt was made.

Netlist history
---------------

The reasons for sizes stay beside the devices, and what the comments said of earlier versions is kept here.

Bias netlist history
   When out_top and fb_mid were parked at vdd in the follower-off state, the slvt devices beside vmid
   leaked 33 mV into vmid through the divider (vmid follower testbench, tt). The out_top node is now
   parked at vss, and fb_mid stays with vmid through its own pair device.

Charge pump netlist history
   With Vgs = 0 on the off output switches, they leaked 15 to 20 nA into vctrl at 125 C. The standby
   parks give them a reverse gate bias instead.

   When the dump node rested high with nsum in standby, it fell on the sink alone and was still falling
   19.5 cycles after the bias at code 5 and range 00 (ss). The dump-leg break now sits in the down leg,
   so that dump rests low with psum.

   Without the always-on gate in the down leg to vctrl, the aligned offset at code 8 rose by 1.1 ps (cp
   testbench, tt, with the gates in the up legs).

Ring netlist history
   With two fins in series in the weak wake stage, vp took 450 ps to fall to its running level, and
   the ring's first cycles then ran 0.08 % slow, which the block runs' count from rise 6 would read as
   the preset. With one fin, vp falls to its running level in about 250 ps at tt.

   The tuning resistors R were 2.25k before the junction terms. At 2.0k, Kvco at the kept band is back
   within about 4 % of what it was at ss.

   Before the band capacitor channels carried their junctions, the keeper fins (4, 2, then 1) took the
   largest channel to 90 % of vdd in about 0.3 ns after the bit fell.

   The ring used to carry a 368-fin fixed capacitor. The gate-overlap load of the off band capacitors
   takes its place, and the 40-fin step brings the centre codes back to their frequency.

Output buffer netlist history
   With oscb coupled straight onto the small gate node at xin, the first rises of a ring starting from
   rest lifted xin up to 0.43 V above vdd within one 4 ps step, and Newton failed there. The series
   resistor now spreads each oscb edge at xin over about 20 ps.

   With the park's switch at xin, the switch rectified xin's swing and moved the duty by half a point.
   Rf is now split in two halves with the switch between them.

   With xin parked at vdd, xin was lifted 0.33 V above vdd, and the output waited for it to come back
   through Rf. The park now holds xin at vss.

   With the junction terms the duty rose by about a point, and the fourth short nmos fin in the c3
   inverter takes it back.

Core netlist history
   Straight from the logic's 10 ps ramp, the enable nodes of the pump and the buffer stepped in the same
   4 ps step as osc_en. They are now buffered in the core, as the logic's enables would reach the blocks
   on the chip.

Sign-off on two cores
---------------------

The clean-clone CI run of commit ae54e6c took 236.4 min of CPU, and the same run under `taskset -c 0,1`
2 h 1 min, past CI's 120 minutes on a machine of two cores. The whole run must stay within 170 minutes of
CPU with no row, corner, crossing, seed or fault dropped. The figures in the notes below come from
`signoff sim` of one bench at one corner on this machine with a few other benches beside it (schematic),
against the same benches at commit ae54e6c, unless a note names another run.

Ring block runs to their last counted rise
   The ring's block runs ran to a fixed 4.6 ns, while a 5 GHz ring makes its last counted rise (12) at
   about 3 ns. A block run now pauses every 0.1 ns from 1 ns (ngspice's stop when and resume) and ends at
   the first pause after that rise, or runs on to its stop. The ring at band 22, tt and -40 °C took 7.7 s
   against 10.7 s, and its frequency moved from 5.05389 to 5.05399 GHz (0.002 %), because each resume
   restarts the integration. The band search's ten runs fell from 112.9 to 80.9 s (buffer bench, tt -40
   °C), and the oscillator bench at tt from about 400 to 214 s over its four points, since its slow low
   end needs no rerun. The first form of the pause loop left a ring that missed its last rise paused at
   4.5 ns, and the bench failed it as unfinished. The loop now resumes to the stop in that case, and a test
   holds it.
   In the clean-clone CI run of commit 01db474 all 396 ring block runs paused and ended this way, and none
   stopped with "timestep too small"; the 252 buffer runs with the behavioural source and warm starts ran
   without an error as well. These are counts of one CI run, not a sweep.

Buffer record through a behavioural source
   A PWL source sets a breakpoint at every point of the ring record and cuts the step after each, so a
   buffer run took 46,600 time points for 21 ns. A behavioural source replays the record with 10,600, in
   2.6 against 9.4 s. Nominal duty at tt -40 °C:

   ===================  =========  =========  =========
   Source               2 ps       1 ps       0.5 ps
   ===================  =========  =========  =========
   PWL                  49.3508 %  49.3500 %
   behavioural          49.3461 %  49.3483 %  49.3499 %
   ===================  =========  =========  =========

   So it reads about 0.005 points low at the bench's 2 ps. Over the 20 seeds at tt and both temperatures
   no duty moved by more than 0.011 points.

Warm seed starts in the buffer bench
   The seeds started from the park like the nominal run and spent 80 of their 105 cycles on the coupling's
   settling. They now start with every buffer node at the nominal run's level on its last record boundary,
   with en high, and skip 50 cycles, since only the seed's own shift of the self-bias is left. At tt warm
   seeds of 40 cycles kept every duty within 0.008 points of the seeds from the park. At ss, where the
   coupling's time constant is 2.9 ns, 40 cycles left a window step of up to 0.023 points (about 0.014
   points from the settled duty), and 50 cycles halve it. The bench took 126 and 116 s a point at tt with
   40 cycles against 318 and 310 s, and the planted fault on the last stage's PMOS still takes the duty
   to 43.5 to 46.0 % at ff (signoff sim on a patched copy).

One-edge offset runs in the loop bench
   The loop bench's 21 offset runs took their charge over a settled cycle of an 8.6 ns run at 1 ps, 452 to
   458 s a corner in the CI run of commit 98e108d. They now hold one reference edge, as the pump bench's
   runs do, and remove the cycle's charge at Icp. The pump bench checks at every corner that the nominal
   offset matches the settled cycle within 0.05 ps (-7.636 against -7.630 ps at tt). The runs took 51 s at
   tt, and the seed shift came to 6.632 ps against 6.63 ps.

Standby windows of two cycles
   The standby bench read its power over 5-cycle windows, five of them after the entry. With the ring
   stopped the level drifts by well under 1 % in 8 ns, so the windows are now two cycles, six of them. The
   standby deck took 286 s against 351 s at tt, and the power read 20.986 µW against 20.977 µW at tt and
   91.096 µW against 91.1 µW at ff.

Worker counts
   Every pool of parallel ngspice runs takes at most half the cores that the process may use
   (os.sched_getaffinity), because signoff runs as many benches at once as there are cores. On two cores
   each bench runs its decks one at a time.

Tried and left out
   KLU in place of the sparse solver ran the ring block run 8 % faster and the first 30 ns of the start
   deck 3 % faster, but it changes every deck's numerics, and the stall counts of timestep_stall were made
   with the sparse solver. Node sets from another code's operating point did not shorten the block runs'
   operating point (1246 against 1224 iterations). One start run in place of two, with the second
   predicted by scaling the ring's edges, fails at tt: the exact preset moved the first fb edge by 168.6
   ps, because the divider took the next ring edge, where the scaling gives -32 ps.

Sign-off CPU, third attempt
   By the figures above the benches came to about 9600 s, about 160 minutes (loop 1092 s a corner, model
   210 s a point, standby 373 s a corner, buffer about 130 s a point and as much again for its fault, pump
   225 s a corner, oscillator 214 s a corner, loop-gain 92 s a point, flow 373 s). The clean-clone
   `.ci/run` of commit 01db474 with an empty HOME under `taskset -c 0,1` then passed (SIGNOFF PASS, spec
   group 32 of 32 in 4410 s, faults 4 of 4 in 847 s) in 1 h 28 min 1 s and 162.8 min of CPU (9678.6 s user,
   89.4 s sys). The benches printed 9679 s: loop 1102, 1123 and 1082 s, model 1075 s, standby 1172 s,
   buffer 811 s and its fault 825 s, pump 670 s, oscillator 619 s, flow 391 s and its fault 264 s,
   loop-gain 327 s and the filter fault 196 s, logic 11 s and its fault 11 s. That is inside the 170
   minutes by 7 minutes, short of the 130 minutes that would leave the next issues' rows room, and the
   30-minute aim is missed (ci_time). Every row that was met is met, with figures within 0.02 points of
   duty, 0.6 ps of static phase error and 0.3 % of the model's figures of the CI run of commit 98e108d. The
   least band overlap moved most, from 300.7, 254.1 and 295.8 % to 299.1, 254.4 and 294.2 % at tt, ss and
   ff (125 °C), because it is a share of the small step between adjacent bands, where the pauses' 0.002 %
   shift of a frequency counts about a hundred times over.
   The same run of commit 8589e18 (documents and netlist comments only since
   01db474) passed again (SIGNOFF PASS, spec group 4522 s, faults 807 s) in 1 h 29 min 15 s and 165.5 min
   of CPU (9839.7 s user, 89.1 s sys), so the margin to 170 minutes is 4.5 to 7 minutes between runs.

Sign-off CPU on another machine
   The clean-clone ``.ci/run`` of commit ec77862, whose circuits, benches and CI are those of 8589e18,
   was run under ``taskset -c 0,1`` with ``../shared`` beside it in a later session on a machine of the
   same kind. It passed (SIGNOFF PASS, spec group 5321 s, faults 841 s) in 1 h 43 min 15 s, but took
   192.7 min of CPU (11462.7 s user, 98.7 s sys), past the 170 minutes. The benches printed more CPU for
   the same decks: loop 1456, 1431 and 1261 s at tt, ss and ff (3423 s in all before, now 4148 s),
   standby 1440 s against 1194 s, buffer 872 s against 806 s, and the buffer fault 821 s. The cause is
   not traced. The code is the same, so the machine is the likely one, and the margin of 4.5 to 7 minutes
   left by the earlier runs was too small to absorb it. The fix is a cut of at least 23 minutes of CPU,
   not made yet (ci_time). An eight-core clean-clone run of commit 7215138 took 37 min 6 s and 202.1 min
   of CPU against the 30-minute aim.
