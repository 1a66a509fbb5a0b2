Design review
=============

The plan was read against the requirements by reviewers who had no part in it. Each finding below is a
failing case they worked through by hand, with the fix now in the design and the test or run that shows it.
A finding stays open until that test or run exists in the project.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - 1
     - The band search kept the slowest band still counting high, so the start error was always positive,
       up to +4.2 % (tt) and +4.75 % (ss) at vmid, past the tuning left in the window at ss.
     - high
     - The neighbour of the last code is counted too and the nearer one kept (residual at most 3.6 %);
       tuning raised to 12 % of f per band.
     - Logic bench around the model: target_at_band_end at band 0 and 63 and cold_lock at N = 12, 20 and 24,
       each checked against the model's statement of the search; model bench cold_lock_us (covered); the
       oscillator bench overlap_pct at every corner and both temperatures, judged on the least pairs of the band sweep (make osc-sweep) (covered)
   * - 2
     - Lock and loss of lock from 16-cycle counts resolved only 6.25 %, so a loop railed 0.3 % off kept lock
       high while it slipped cycles.
     - high
     - Phase lock from the detector's early and late flags (64 clean cycles to lock, 4 flagged in 16 for lol),
       gross loss from a 256-cycle count off by 2, calibration restarted on every accepted NDIV write.
     - Logic bench around the model: pushed_off_lock (the ring slowed 10 %, lol rises and the search
       restarts) and ndiv_write_while_locked (covered)
   * - 3
     - The ring's fixed current followed the bias resistor as 1/R², so the top band missed 6 GHz at ss and the
       bottom band missed 3 GHz at ff.
     - high
     - A 2-bit range scales the ring's fixed current and the pump unit together (0.7, 1, 1.4, and 1.7 for the
       fourth code), searched before the band.
     - Oscillator bench rows range_low, range_high, band_overlap and range_high_wire2x at every corner, both temperatures, doubled wires (covered)
   * - 4
     - The lock monitor counted through standby, raised lol and re-ran the search on every wake; a dead ring
       stalled the count handshake so cal_fail never rose.
     - high
     - Monitor frozen in standby, first two windows after wake ignored, handshake times out to a count of zero.
     - Logic bench around the model: standby_and_wake (codes held, no search on wake) and dead_ring (cal_fail
       after 624 cycles), with calibration_out_of_reach on both sides (covered)
   * - 5
     - Bias current noise reaches the ring frequency, 11 ps of jitter from a 10 µA branch.
     - high
     - Ring and pump bias lines low-passed below 300 kHz with a start-up bypass; bias is a source in the model.
     - Model bench jitter row with jitter_bias_ps printed. The first run gave 12.75 ps from the bias alone,
       because the filter resistor's own noise sat below a 160 kHz corner; the filter is now 8 MΩ and 5 pF
       (covered, see the design notes)
   * - 6
     - The first search decision came 32 ns after the clamp closed, with C1 up to 284 mV short of vmid.
     - high
     - Clamp from bias enable, a vmid driver that settles to 2 mV in 200 ns, 64 cycles of precharge.
     - Model bench cold_lock_us from C1 at 0 V with the bias start-up and precharge runs (covered); vmid
       settling in the bias testbench: within 144 ns and 1.05 mV at every process, temperature and supply end (covered by the testbench, not by a sign-off row)
   * - 7
     - On wake the detector's up was already set, so the pump pushed 160 fC and the loop could slip a cycle.
     - medium
     - The detector is held cleared through standby and released, with the pump, on the falling reference edge
       after the divider restarts.
     - Model bench relock_ns at 125 °C from the droop run (covered), and the transistor wake run of the whole
       core (make wake-run), in which no stale pulse is pumped (covered, outside CI)
   * - 8
     - The hold switch sat at mid-rail in series with R with 0.33 V of drive at ss, and 5.8 kΩ of it pulled the
       phase margin to 52.9°.
     - medium
     - Bottom-plate NMOS switch with full gate drive, below 5 % of R, its resistance in the model.
     - Model bench: R, C1, C2 and the hold switch's resistance fitted from an AC run of the filter, phase
       margin at every corner (covered)
   * - 9
     - With 15 mV per device one pump source pair gave 45 % mismatch at ss, using the whole static phase error
       budget.
     - medium
     - Matching devices are repeated unit instances (15 mV/√n), up-down sigma at most 15 %, reset pulse at most
       50 ps, the pump bench prints every seed's static offset.
     - Pump bench static_offset_ps for each of 20 seeds, spur_dbc and the gain within ±20 ps (covered)
   * - 10
     - The first loop values gave 10.9 MHz with 1.5 dB peaking, leaving only ×0.53 to ×1.37 of loop gain inside
       6 to 15 MHz.
     - medium
     - Icp 32 µA, R 11 kΩ, C1 9 pF, C2 0.5625 pF, Kvco 2.3 GHz/V, for 9.25 MHz and ×0.63 to ×1.62.
     - Model bench bandwidth and phase-margin rows at every corner, at the pump code that the logic sets
       (covered)
   * - 11
     - About 475 devices over 150 cycles at 1 to 4 ps steps was estimated at 24 to 41 minutes, and the lock
       output would not rise inside the run.
     - medium
     - A 20-cycle timing run first, manual codes so lock rises 64 cycles after settling, a shorter run, and the
       two-run fallback planned for ss and ff.
     - Loop bench at tt with its measured CPU time (covered: timing run and full run, see the README)
   * - 12
     - The self-bias cancels only the first buffer stage's offset, and slow edges into the chain gave 6.6 ps
       worst of 20 seeds against ±6 ps of duty error.
     - medium
     - The first stage hands the chain edges of at least 30 mV/ps, or a second self-biased stage follows.
     - Buffer bench duty_low and duty_high over 20 seeds at both temperatures (covered)

A duty loop around the whole buffer against VDD/2 was proposed for finding 12 and not taken, because its
amplifier's own offset under 15 mV per device gives about 2 % duty sigma, no better than the chain it corrects.

Second review
-------------

A second reading of the plan, without simulation, gave four more cases. Each is entered here as it held for
the plan, with where it stands in the design.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - 13
     - The static phase error row came from one nominal closed-loop run, while the 20-seed pump offset had no
       row. A pump at 25 % sigma instead of 15 % would give about 30 ps worst over the seeds and still pass.
     - high
     - loop.static_phase_error_ps is defined as the closed-loop offset plus the worst shift over the 20 pump
       seeds at the same corner.
     - Loop bench: 21 aligned-edge runs of bias, pfd and cp (nominal and seeds 1 to 20) at the corner,
       whose largest shift is added to the loop's own offset in static_phase_error_ps (covered)
   * - 14
     - The range rows took the ends of the control window while the search decides at vmid, so a band that
       only reaches 3.0 GHz at the bottom of the window passes the row and still makes the search end with
       cal_fail.
     - medium
     - f_low_ghz and f_high_ghz are taken at vmid, and the window ends are kept for the overlap figure.
     - Oscillator bench f_low_ghz and f_high_ghz at vmid, overlap_pct at the window ends (covered); the loop
       bench chooses its band at vmid
   * - 15
     - lock stayed high through standby and relock, so an SoC waiting on lock could ungate an unsettled clock.
     - medium
     - lock goes low on sleep and stays low until 16 clean cycles after wake; the monitor ignores its first two
       windows.
     - In the logic (pll_ctrl); the cocotb case standby_and_wake checks that lock falls with the pump at sleep
       and rises once, 16 clean cycles after wake, and wake_needs_clean_cycles that a flagged cycle delays it
       (covered), and the logic bench's standby_and_wake does the same closed around the model (covered)
   * - 16
     - The hold switch does not protect C1 from pump leakage on vctrl. 20 nA at 125 °C drags C2 and C1's
       floating bottom plate below ground, turns the switch on, and loses 0.4 pC in 20 µs (42 mV, 1.9 % of f).
     - high
     - All leakage on vctrl, pump included, is held to the 0.9 nA budget, or vctrl is driven to its held value
       in standby; droop is measured on cp and lpf together.
     - The filter testbench shows the case at ff 125 °C: 20 nA for 20 µs drags the bottom plate to -43 mV
       and C1 lost 49.5 mV with the old pump; the pump's parked outputs now leak 26 pA to 0.3 nA, and the
       standby bench's droop run of cp and lpf at 125 °C gives 0.03 to 0.11 mV of C1 (covered)

Review of the first closed loop
-------------------------------

The first closed loop was read block by block, with its three corner runs and a 45 ns run of the ring alone
at tt. Six repairs came out of it. Each is entered with the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - L1
     - The band capacitors' channels floated while their bit was low, so a band ran at a frequency that
       depended on how long ago its code had changed (0.2 % at band 33 and 1.5 % at band 0 between cycles
       10 to 50 and 130 to 170), and the closed loop ran 0.3 to 0.5 % faster than its block runs.
     - high
     - A PMOS keeper holds every channel at vdd while its bit is low. The ring's block runs start with en
       low, which also lets the ring's operating point converge at ss -40 °C with band 0 and range 11
       (it failed because the divide-by-2 sat on a ring balanced at mid-rail, not because of the floating
       channels). The ring's block runs take the loop's 4 ps step, so that the preset and the loop share
       one discretisation (design notes, "Preset off by the loop's time step at ff").
     - vco testbench at tt: the drift between the two windows is below 0.0002 % at bands 0, 33 and 63. The
       loop bench prints loop_preset_error_pct, below 0.1 % at tt, ss and ff (covered; the figures are in
       the README)
   * - L2
     - The loop was judged before it had settled, and its 100 ps step landed on the start's own transient,
       so neither the static error nor a comparison with the model could be taken from it.
     - high
     - The start's phase error (set by where the divider is released; the README gives it by corner) is
       the only disturbance.
       The run lasts 200 reference cycles and is judged only when two successive 20-cycle means of fb - ref
       agree within 1 ps with lock high. The model runs from the same measured start error and preset
       frequency error.
     - Loop bench at tt, ss and ff: criterion figures, settle_error_pct and peak_error_pct (covered)
   * - L3
     - The loop bench chose the pump code from each corner's Kvco (8, 12 and 6), which the chip can't do.
     - high
     - The benches read the pump code from pll_ctrl's own table and the loop bench checks the code the
       logic drove in the run. The model runs at the same code.
     - Loop and model benches print icp_code and icp_code_logic; model rows at every corner (covered)
   * - L4
     - `.ci/run` stopped when a tool was missing instead of installing it.
     - medium
     - `scripts/setup.sh` installs each missing Debian package with apt-get and the Python packages with
       pip, and stops plainly only for the kit and signoff.
     - Run once with Debian's iverilog removed and /usr/local/bin off the path: it installed iverilog and
       went on (covered)
   * - L5
     - The bias made a filtered pbias that no block used.
     - low
     - The pbias branch and its port are removed.
     - Netlists of bias, cp and pll (covered)
   * - L6
     - The README's two commands installed nothing on a fresh machine.
     - medium
     - `make loop` and `make test` start with `make setup`, which `.ci/run` calls too.
     - The two commands on a fresh clone with an empty HOME (covered)

Review of the model, the calibration and the repaired loop
----------------------------------------------------------

The model, the calibration logic and the loop's repairs were read with a clean-clone CI run, ring runs at
three corners, the core's supply current in standby and the model bench at the passive crossings. Seven
repairs came out of it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - R1
     - In standby the core drew 1.44 mA at tt (1.01 mW, half the locked power), because en stopped only the
       ring's first stage while its reference branch, vn mirror and tuning transconductor ran on, and the
       vmid follower ran whenever the bias did.
     - high
     - en cuts every branch of the ring (vp and vn parked, a switch under vp for the stacks and the tuning
       nmos, stage nodes parked), with gate capacitors on nbias that cancel the stacks' wake charge. The vmid
       follower runs only while the clamp is closed, and the reference divider holds vmid otherwise.
     - Standby bench at every corner with the standby_power row at tt (50 µW). The cut reached 23.1 µW at
       tt (commit f262be5), but the loop bench's start run at ff stalls with it, so it is not in the design
       (open: pending as pll:spec:standby_power; design notes, "Standby cut, third attempt")
   * - R2
     - The model started from the transistors' own first error, so the peak compared was that error in
       both, and the disturbance was whatever the start gave (79 to 264 ps), not a 100 ps step.
     - high
     - A start run of the core at the preset predicts the first compared edge, and the bench stretches one
       reference cycle before the divider's release so that it sees 100 ps. The model is compared on
       settling time and on the overshoot from the settled mean.
     - Loop bench: start_error_ps within 90 to 110 ps at every corner, settle_error_pct and peak_error_pct
       on the overshoot; tests of the overshoot with a damped response in both orders and with no overshoot
       (figures in the README)
   * - R3
     - CI took 32.7 to 42.6 minutes, with the loop bench's 21 pump offset runs ahead of its transient.
     - medium
     - The pump offset runs go beside the transient, two at a time, and the loop runs 170 cycles (what ss
       needs after a 100 ps start plus one 20-cycle window).
     - Clean-clone CI time and each bench's CPU time in the closing notes. Identical ngspice runs are now
       made once a build (run store), and the osc bench at doubled wires runs only its range ends (open:
       pending as ci_time while CI takes more than 30 minutes)
   * - R4
     - The README named ff as the worst corner for jitter while the model bench at ss and 125 °C gave more.
     - low
     - The README gives the worst jitter over every run that CI makes, with its run.
     - README read (covered)
   * - R5
     - The pump's noise on-time was the detector's 50 ps limit, not a run.
     - low
     - The model bench measures the time either pump switch is on at lock from two short detector and pump
       runs at the corner and scales the pump's .noise by it.
     - Model bench prints pump_on_time_ps at every corner, and its pump .noise holds the dump node at its
       balanced level with the source and sink checked against Icp; tests of both (covered)
   * - R6
     - Ring runs stalled at a 4 or 5 ps step ("timestep too small" reported at xbias.en_b), so which corners
       and crossings the model bench could judge depended on the codes the search picked.
     - high
     - The cause is that the default chgtol keeps the truncation-error estimate from ever cutting a step.
       chgtol=1e-16 runs every ring case at 2 to 5 ps, and 1e-18 the pump offset decks too, but the loop
       then costs three to six times its CPU, more than sign-off can give it, so the decks keep the default.
     - make timestep and its document (open: pending as timestep_stall)
   * - R7
     - At ss with R and C at -20 % the search keeps range 00, Icp·Kvco hardly moves while R·C falls, and the
       phase margin falls to 56.8° (55.3° at 125 °C), inside the 3° the architecture keeps above 55°.
     - medium
     - No change: a pump code keyed on the kept range can't serve both ff and this crossing, since both keep
       range 00. A tuning transconductance set by its resistor would hold the crossover and is proposed.
     - Model bench at both passive crossings, both temperatures, figures in the README; ff with R and C at
       +20 % now runs with the 2 ps block runs (open: pending as passive_crossing_margin)

Review of the block benches, the flow and the standby attempts
--------------------------------------------------------------

The corner benches, the logic's flow, the droop and relock runs and the three standby attempts were read
with a clean-clone CI run of commit e14b8ac (64 minutes, every binding row met, standby_power open), the
model and loop benches at ss with R and C at -20 %, and the oscillator and buffer benches at ff with the
supply at 0.665 V. Eight repairs came out of it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - S1
     - Benches shared their runs. A store in the bench library kept every ngspice run keyed by its deck and
       handed it to any later bench with the same deck, so the pump and buffer benches' block runs cost 0 s
       of CPU in CI and their figures came from another bench's runs.
     - high
     - The store is taken out. Every bench runs every deck it reads, and its CPU figure is the cost of its
       own runs.
     - CPU table of the clean-clone CI run (covered)
   * - S2
     - At ss with R and C at -20 % the model bench gave 54.90° of phase margin at 125 °C (56.90° at
       -40 °C), below the 55° limit, because the crossover sits near 1.8 times the filter's zero, at the low
       edge of the window that C1/C2 = 16 allows.
     - high
     - C1 to 11 pF and R to 11.5 kΩ with C2 kept, so C1/C2 = 19.6 widens the window that keeps 58° to 2.0
       to 10.2 times the zero. The model bench gives 59.25 to 61.79° and 6.22 to 13.13 MHz at the four
       crossing points (commit fd888dc).
     - Rows phase_margin_passive_low_ss, bandwidth_passive_low_ss, phase_margin_passive_high_ff and
       bandwidth_passive_high_ff in the sign-off configuration, run in CI (covered)
   * - S3
     - Standby drew about 1 mW at every corner, half the locked power, because the ring's cut had been
       taken out again after the loop bench's start run at ff stalled as the ring started from the cut.
     - high
     - The cut is in the design: switches on a one-fin stage, the ring released after its bias, buffered
       pump and buffer enables, 20 kΩ ahead of the output buffer's coupling and its self-biased node parked
       while disabled (design notes, "Standby cut, seventh attempt"). The core draws 21.49 µW at tt, 15.07 µW
       at ss and 96.29 µW at ff, and the start, loop, standby and wake decks ran at all ten counted
       conditions. The loop at ss then settles with too little overshoot for the model comparison.
     - Standby bench at every corner in the clean-clone CI run of commit 338f31b, wake counts at commit
       eccaede (covered; the model comparison at ss is pending as model_settling_bound and
       model_peak_bound)
   * - S4
     - At ss with R and C at -20 % the loop bench's start deck found no operating point, so the transistor
       loop could not be judged at that crossing.
     - high
     - The start from ramped supplies with uic and the filter, nbias and the bypass timer at the preset
       (LOOP_START=preset) runs there and locked at both passive crossings, but at tt it leaves too little
       overshoot for the model comparison, so sign-off keeps the operating-point start.
     - Loop bench at both passive crossings, run once outside CI, in the crossings report (open: pending
       as loop_operating_point)
   * - S5
     - The output duty cycle ran from 47.18 to 50.63 % over 20 seeds, three corners and both temperatures,
       so the worst case kept 0.18 points above the 47 % limit.
     - medium
     - The cause was the ring's own duty (46.4 to 47.4 %), which the self-biased stage passes on. The chain
       behind it is skewed to fall late, and the seeds run from 48.03 to 51.83 % (commit 64119f1).
     - Buffer bench at every corner and both temperatures in CI, and the buffer fault on the new last
       stage (covered)
   * - S6
     - CI took 64 minutes, and the loop benches started twelve minutes in, after the oscillator's points.
     - medium
     - The locked rows list the lock rows first. The loop runs 144 cycles, what its criterion needs plus
       one 20-cycle window, and the standby bench starts from the loop's preset instead of from power-up.
     - Clean-clone CI run of commit b31bb9e: 64 min 39 s and 400 min of user CPU on 8 cores, each bench's
       CPU in the README (open: pending as ci_time while CI takes more than 30 minutes)
   * - S7
     - The README, the datasheet and the wire-margin and crossing reports gave figures from four older
       sign-off runs.
     - medium
     - One clean-clone sign-off run of the final circuits feeds every table and report.
     - The README's results and the datasheet's table come from the release run of commit 0e1186b, and
       the lock and phase-noise plots from the sign-off run in the clean-clone CI run of commit 9fc8c7d,
       whose values match row for row. The wire-margin report takes its runs at 1 from that release run,
       and its runs at 2 and the crossing report were made on the same circuits (closed)
   * - S8
     - Merge commits named folders of the build machine.
     - low
     - Branches are merged with a message of their own.
     - The history read (covered from this review on)

Review of the standby cut, the centred filter and the sign-off's cost
---------------------------------------------------------------------

The standby cut, the centred filter, the duty-centred buffer, the removal of the run store and the progress
output were read with a clean-clone CI run of commit 7d1b372 (83 min 33 s on 8 cores, 8.7 hours of CPU,
every binding row met but the model comparison at ss). Eight repairs came out of it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - T1
     - The model comparison was no longer made at ss. The loop's ring settled 0.082 to 0.111 % away from
       its preset, because the block runs take 2 ps and the loop 4 ps, and that frequency step cancelled
       the overshoot after the 100 ps start.
     - high
     - The loop bench runs its start deck at the block runs' preset, counts the ring after the release at
       the loop's own step, moves the preset by the error over Kvco and places the start from a second
       start run. Settling is compared whatever the overshoot.
     - Loop bench at tt, ss and ff: loop_preset_error_pct -0.0016, +0.0077 and -0.0018 %, settle_error_pct
       5.46, 7.28 and 4.00 %, peak_error_pct 13.94, 5.62 and 14.69 % (design notes, "Model compared at
       every corner"); a test of a monotone response that gives a settling figure and no peak (covered)
   * - T2
     - Sign-off cost 8.7 hours of CPU, more than the 4 hours that CI's 120 minutes give on a 2-core machine.
     - high
     - The passive-crossing rows and the filter fault on a short loop-gain bench, offset and on-time runs of
       one settled cycle, the rerun of a slow ring sized from its own first rises, and every bench but the
       loop under nice. The loop's transient can't be cut, because the criterion needs pll_ctrl's lock,
       which rises about compared edge 69, high over two 20-cycle windows.
     - CPU of each bench and of the clean-clone CI run in the README: with the loop bench in the two-run
       form and the shorter block, oscillator, model, standby, pump and buffer runs, the clean-clone CI
       run of commit 9fc8c7d took 43 min 24 s and 239.9 min of CPU (4 hours met by 0.1 min), and that of
       commit 98e108d, on the same circuits, 49 min 16 s and 274.7 min, since the same decks cost some 15 %
       more CPU from one run to the next (open for both aims, pending as ci_time; design notes, "Sign-off
       CPU on the final circuits")
   * - T3
     - No device carries junction area or perimeter, so no run has source or drain junction capacitance.
     - high
     - Junction area and perimeter on every device from nfin, and every bench run again.
     - Every bench at the three corners on the new netlists in the clean-clone CI run of commit 9fc8c7d,
       every binding row met, after the ring's loads, the pump's up pair and the buffer's third stage were
       mended for them (covered; design notes, "Junction areas")
   * - T4
     - The pump's dump node may not settle in the 8 start cycles after a wake at N = 12 with range 00 and
       vctrl at a window end.
     - medium
     - The dump-leg break moved to the down leg, so that dump rests near vss and rises to vctrl on the
       source array, and a start of 10 cycles instead of 8. Holding dump at vctrl would leak onto vctrl.
     - Pump start bench at codes 5 and 12, ranges 00 and 11, both window ends, at ss: dump moved by 0.45
       mV or less over the cycle before the first compared edge in all eight cases, against up to 22.6 mV
       before, and again on the netlists with junction terms (design notes, "Pump start at every wake")
       (covered at ss; tt and ff not run)
   * - T5
     - The output buffer parks xin at vdd while the stopped ring leaves oscb low, so the first edge after a
       wake couples xin above vdd and clk_out loses pulses.
     - medium
     - Park the buffer's input where the first edge pulls it inside the rails.
     - The wake run's highest xin and clk_out edges in the first 20 ns after osc_en: 0.668 V and 195
       edges on the final circuits (covered, make wake-run at tt and 125 °C of commit 1bd2def, outside CI;
       the buffer bench runs the final park in CI)
   * - T6
     - The wake run's direction check fails on a type-II overshoot, and the run never shows the relock.
     - medium
     - Run the wake until the error stays within 20 ps and compare the time with the model's relock.
     - make wake-run at tt and 125 °C, relock within 500 ns from every start run: 382.0 ns on transistors
       against the model's 218.0 ns from a 251.0 ps start on the final circuits (covered, outside CI)
   * - T7
     - C1/C2 is 19.6 where the architecture states about 16, and the hold switch is sized for under 6 % of R
       where the plan states 5 %.
     - low
     - State both departures with their reasons, or bring them back.
     - Both stated with their reasons in the datasheet, "Loop filter", and kept (covered)
   * - T8
     - At ff and 125 °C standby draws 96.3 µW, about twice the 50 µW held at tt.
     - low
     - A footer with full gate drive on the ring's stacks and a divider switched with the bias, if every
       row keeps its margin.
     - Standby bench at ff: 91.1 µW in the clean-clone CI run of commit 9fc8c7d, recorded; the footer and the
       switched divider were not tried (open)

Review of the signed-off design
-------------------------------

The sign-off budget, the junction areas, the corners and the release were read with a clean-clone CI run
of commit ae54e6c (SIGNOFF PASS, 43 min 27 s and 236.4 min of CPU on 8 cores, 2 h 1 min under
`taskset -c 0,1`), the wake runs at ss and ff at 125 °C and the loop bench at ss and 125 °C. Eight repairs
came out of it, taken in the order U2, U6 with U1, U5, U4.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - U1
     - The relock row is judged on a model that relocks towards zero phase error, while the transistor wake
       at ss and 125 °C undershoots to -62.6 ps and is still at -22.2 ps after 500 ns.
     - high
     - The wake term in the model with the corner's lock phase and worst seed shift, and a design that
       relocks within 500 ns on transistors at every corner.
     - make wake-run at tt, ss and ff at 125 °C beside the model's relock (open)
   * - U2
     - Sign-off needs 236.4 min of CPU and 2 h 1 min on two cores, past CI's 120 minutes.
     - high
     - Ring block runs that end at their last counted rise, the buffer's record through a behavioural
       source with warm seed starts, one-edge offset runs in the loop bench, 2-cycle standby windows, and
       worker counts from the cores the process may use.
     - The clean-clone `.ci/run` of commit 01db474 under `taskset -c 0,1`: SIGNOFF PASS in 1 h 28 min 1 s and
       162.8 min of CPU, in the README and the design notes ("Sign-off on two cores"), but 192.7 min for
       the same code on another machine ("Sign-off CPU on another machine") (open as ci_time, with the
       30-minute aim)
   * - U3
     - A quarter of the CPU is the band search made again in 32 bench points, and the buffer bench and its
       fault take about 1770 s each.
     - medium
     - The search's ring runs end at their last counted rise (about 28 % off each), and the buffer's seed
       runs cost about a sixth of what they did.
     - Each bench's printed CPU in that run: search 77 to 97 s a bench point against 91 to 136 s, buffer
       bench 811 s and its fault 825 s against about 1770 s each (covered; the search costs about two
       thirds of what it did, not a tenth)
   * - U4
     - The loop gain is not held over N: the model puts the bandwidth under 6 MHz at N = 24 at a corner, and
       the pump's top current for range 11 is short.
     - medium
     - Rows at N = 12 and 24, lock on transistors at both ends, and a loop gain held by the design.
     - not built (open)
   * - U5
     - At ss, 0.665 V and -40 °C with R and C at -20 % the ring's lowest frequency is 3.609 GHz, above 3.0.
     - medium
     - A third attempt by a change of architecture, with both passive crossings as oscillator rows.
     - not built (open, osc_passives_low_crossing)
   * - U6
     - The static phase error at ss and 125 °C is 27.61 ps against 25, from a lock phase that grows with
       temperature.
     - high
     - Trace the lock phase and bring it towards zero, with the static phase error a row at the other
       temperature end of each corner.
     - not built (open)
   * - U7
     - Netlist comments carry run history, and the README's results open with a long paragraph.
     - low
     - History to the design notes, and the table after one sentence naming its run.
     - README's table after one sentence naming its run, with the set-up near the top; run history moved
       from netlist comments into the design notes ("Netlist history"); the design notes condensed from
       3035 to about 2270 lines, every figure of the old text found in the new one by a script, though not
       every note is down to a few lines (covered)
   * - U8
     - make loop-whole can't place its 100 ps start at ss and 125 °C, where the wait falls under its floor.
     - low
     - Place the start as the held run does, by moving the reference.
     - not done (open)

Review of the datasheet
-----------------------

The datasheet and the README were read against the bias netlist and the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - D1
     - bias_en raised with a slow supply ramp lets the filter bypass time out, and three pending misses read
       as met.
     - medium
     - bias_en to rise once vdd is up, and the misses stated as failing.
     - datasheet and README (covered)
