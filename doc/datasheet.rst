goulockringpll datasheet
========================

goulockringpll is a clock generator for a system on chip in ASAP7 FinFETs. It is an integer-N charge-pump
PLL that multiplies a 250 MHz reference by N = 12 to 24 (even) to give 3.0 to 6.0 GHz from a three-stage
current-starved ring. It is designed for 0.7 V ±5 % from -40 to 125 °C, and three rows still fail inside
the specification's ranges, as the paragraph after the Characteristics table states. Its control logic
calibrates the ring's band and range on start-up, watches lock, and sequences a standby in which the
codes stay in their registers and the loop filter holds its charge, so a wake is a short phase correction
instead of a cold lock.

This is a pre-layout design on the kit's predictive models. Every figure below comes from a simulation
of the schematic (transistor netlists with stated wire loads), or from the phase-domain model built on
block runs of that schematic, and each names its run. The jitter and the phase noise are estimates from
simulated sensitivities and device noise, not from a noisy transient. The characteristics table is
from the sign-off in the clean-clone CI run of commit 01db474 on two cores, whose last line was
``SIGNOFF PASS``, and only that verdict is signed off. It judges the three sign-off corners.

Block diagram
-------------

::

    ref ─►┌──────┐ up,upb ┌───────┐ vctrl ┌──────────────────┐ osc  ┌────────┐
          │ pfd  │───────►│  cp   │──┬───►│ vco  band[5:0]   │──┬──►│ outbuf │─► clk_out
    fb ──►│      │ dn,dnb │ +dump │  │    │      range[1:0]  │  │   └────────┘
     ▲    └──────┘───────►└───────┘ ┌┴────────────┐─────────┘  ▼
     │  early,late ─► pll_ctrl      │ lpf R C1 C2 │    ┌──────┐  ┌──────────┐
     └──────────────────────────────│ hold clamp  │ fb◄│ divn │◄─│ div2     │
                                    └─────────────┘    │ 6-12 │  │ TSPC     │
    ┌──────┐ nbias vmid                                └──────┘  └──────────┘
    │ bias │──────► cp, vco, lpf
    └──────┘

The detector compares the reference with the feedback clock and drives a current-steering pump, whose
output is filtered by a series R and C1 with a shunt C2. The ring has a 6-bit binary band of MOS
capacitors and a 2-bit range of starve current. A TSPC divide-by-2 and a Johnson counter of N/2 close
the loop. The output buffer is AC coupled to the ring and drives 10 fF. A beta-multiplier bias gives the
pump's and the ring's unit current and the filter's mid-rail level, vmid.

Loop filter
   R is 11.5 kΩ, C1 11 pF and C2 0.5625 pF, each scaled by the corner's res_scale or cap_scale. Two
   values depart from the architecture. C1/C2 is 19.6 where the architecture states about 16, because
   the crossover sits at a multiple x of the filter's zero that spreads by 4.0 times over the passive
   crossings, and a ratio of 16 keeps 58° of phase margin only over 3.6 times (x from 2.17 to 7.83). At
   19.6 the 58° window runs from 2.0 to 10.2 and the crossings take 2.3 to 9.5. C2 stays at its size
   because it takes each pump pulse and the reference spur was measured with it, so C1 grew instead. The
   hold switch that floats C1 in standby is an rvt device of 16 fins, since its off-state leakage counts
   against C1's 0.9 nA standby budget and an lvt switch leaks 4.3 nA a fin at 125 °C. Its on-resistance
   is then up to 5.7 % of R (slow devices with R and C at -20 %, 125 °C) and at most 3.8 % at the three
   corners, against the plan's 5 %. The model bench and the loop-gain bench fit R, C1, C2 and the
   switch's resistance from an AC run of the filter at each point, so the bandwidth and phase-margin
   rows include it (design notes, "Phase margin centred over the passive crossings" and "Hold switch
   leakage").

Ports
-----

The analog core (``spice/pll.sp``, subcircuit ``pll``):

==========================  =========  ==============================================================
Port                        Direction  Function
==========================  =========  ==============================================================
vdd, vss                    supply     0.7 V ±5 %
ref                         in         250 MHz reference, CMOS levels
clk_out                     out        3.0 to 6.0 GHz output into 10 fF
fb                          out        feedback clock (reference rate) to pll_ctrl's fb_clk
early, late                 out        detector flags for a lead of more than about 60 to 120 ps
band[5:0], range[1:0]       in         ring codes from pll_ctrl
icp[3:0]                    in         pump code from pll_ctrl
m[3:0]                      in         N/2 from pll_ctrl
bias_en                     in         bias enable, raised once vdd is within its range and before
                                       pll_ctrl's enable
cp_en, clamp, hold          in         pump bias, filter precharge to vmid, C1's switch
osc_en, div_rst_n, pfd_rst  in         ring enable, divider release, detector reset
buf_en                      in         output buffer enable
vctrl                       analog     control voltage, brought out for test
==========================  =========  ==============================================================

The control logic (``rtl/pll_ctrl.sv``) runs on ref_clk. Its inputs are ref_clk, fb_clk, rst_n, sleep,
early, late and an 8-bit register port (reg_we, reg_addr[2:0], reg_wdata[7:0], reg_rdata[7:0]). It drives
the core's codes and enables above, and lock, lol and cal_fail.

Registers
---------

====  ========  ======================================================================================
Addr  Register  Contents
====  ========  ======================================================================================
0     CTRL      bit 0 enable, bit 1 restart calibration, bit 2 manual codes
1     NDIV      N/2, 6 to 12; other values are refused and set err; an accepted write restarts
                calibration and loads the pump code
2     ICP       pump code, loaded from N (8 for N = 20), writable as a trim
3     BAND      range[7:6] and band[5:0]; writable with manual codes or while disabled
4     STATUS    bit 0 locked, bit 1 lol (sticky), bit 2 cal_done, bit 3 cal_fail, bit 4 err
====  ========  ======================================================================================

Operating modes
---------------

Cold start
   With bias_en high for at least the bias's start-up time (about 0.25 µs at ss), a write of NDIV and
   then of CTRL's enable starts calibration. bias_en must rise after vdd has settled, because its rising
   edge starts the bias's 300 ns filter bypass. Raised with the supply, it leaves nbias to settle on its
   40 µs filter (8 MΩ and 5 pF), and the search then picks its band on a bias that is still moving.
   pll_ctrl closes the clamp and precharges C1 to vmid for 64 cycles, searches the range at mid-band and
   then the band bits from the top, counting feedback edges against the reference with the detector held,
   and keeps the nearer of the last code and its neighbour. A search takes 624 reference cycles. The ring
   then runs 10 cycles with the pump biased, the divider is released on a rising reference edge and the
   detector on the next falling edge, and lock rises after 64 cycles with neither early nor late.

Lock
   lol (4 flagged cycles in 16, or a 256-cycle count off by 2 or more) starts a new search, as do an
   accepted NDIV write and CTRL's restart bit. cal_fail rises when the kept code is 4 or more counts off
   its window, and the pump then stays off until a restart.

Standby and wake
   With sleep asserted pll_ctrl freezes the lock monitor, stops the pump, holds the detector, opens C1's
   switch and then stops the ring, the divider and the buffer. The ring's bias lines are parked and the
   vmid follower is off, so the core draws 21.0 µW at tt (14.6 µW at ss, 91.1 µW at ff and 125 °C) against
   2.03 mW locked (standby bench and the loop bench's held run, clean-clone CI run of commit 9fc8c7d,
   schematic). The codes stay
   in their registers. A wake releases the ring after its bias has come up and the loop without a search,
   and lock stays low until 16 clean cycles.

   .. image:: relock.png

   Relock after 20 µs of standby at tt and 125 °C, from the phase-domain model's relock run
   (``model/relock.py``) with pll_ctrl's wake sequence, for each of the 16 start phases of the divider.
   The filter starts from the droop of the standby bench's droop run at that corner
   (``bench/pllbench/droop.py``), and the loop from block runs of the schematic there, with the filter
   fitted as 11.5 kΩ, 11.0 pF and 0.5629 pF. The plot is of the present circuits (commit 937d54c, whose
   circuits are those of 9fc8c7d), drawn by ``make relock-plot`` (``scripts/relock_plot.py``): the worst
   start is 255 ps, and it stays within 20 ps from 220 ns. In the sign-off run of commit 9fc8c7d the
   model bench gives 220 ns at tt, 256 ns at ss and 200 ns at ff, each at 125 °C. The whole core on transistors (``make wake-run``, tt and 125 °C,
   commit 1bd2def, the same circuits) starts from 251.0 ps, pumps no stale pulse and stays within 20 ps
   from 382.0 ns after sleep falls, against 218.0 ns for the model from the same start, because the
   transistors settle at their static phase error and the model at zero.

Manual codes
   With CTRL's manual bit set, the band, range and pump code written to BAND and ICP are used as they
   are, and no search runs.

Characteristics
---------------

.. include:: datasheet_results.rst

Three rows fail inside the specification's ranges, at conditions that the sign-off corners leave out,
and each stays open on the project's pending list. The static phase error at ss, 0.665 V and 125 °C is
27.61 ps against at most 25 ps (loop bench in its two-run form, schematic, run for the design review,
"Review of the signed-off design", finding U6). After 20 µs of standby at ss and 125 °C the whole core
on transistors is still at -22.2 ps 500 ns after the wake, so it fails the 500 ns relock there
(``make wake-run``, schematic, run for the same review, finding U1), although the model, which judges
the relock row, gives 256 ns in the run of the table above. At ss, 0.665 V and -40 °C with R and C at
-20 % the lowest frequency is 3.6088 GHz, so the ring fails to reach 3.0 GHz there (oscillator bench,
``doc/crossings.rst``, signoff sim of commit 115ddb0, schematic).

Plots
-----

.. image:: tuning_curves.png

Tuning curves of every range at its band ends and of the 5 GHz band at tt, from the oscillator sweep of
commit 937d54c on the present ring (schematic, block runs at 2 ps), drawn by ``scripts/tuning_curves.py``.
Over tt, ss and ff the sweep gives 2.52 to 2.79 GHz at the low end and 8.16 to 10.85 GHz at the high end,
with vctrl at vmid.

.. image:: plots/lock_transient_tt.png

Lock transient at tt after the 100 ps start, the loop bench's settling run (transistor detector, pump,
filter and bias with pll_ctrl, behavioural ring and dividers fitted to the block runs) and the model, from
the sign-off run in the clean-clone CI run of commit 9fc8c7d, drawn by ``doc/plots/plot_lock.py``.

.. image:: plots/phase_noise_ff.png

Phase noise by source at ff, a model estimate from simulated sensitivities and device noise (not a noisy
transient), from the model bench of the sign-off run in the clean-clone CI run of commit 9fc8c7d, drawn by
``doc/plots/plot_phase_noise.py``.
