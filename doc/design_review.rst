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
     - Logic bench cases at both ends of the code, oscillator overlap row, model cold lock at N = 12, 20, 24
       (open: calibration, logic bench, oscillator bench and model not built)
   * - 2
     - Lock and loss of lock from 16-cycle counts resolved only 6.25 %, so a loop railed 0.3 % off kept lock
       high while it slipped cycles.
     - high
     - Phase lock from the detector's early and late flags (64 clean cycles to lock, 4 flagged in 16 for lol),
       gross loss from a 256-cycle count off by 2, calibration restarted on every accepted NDIV write.
     - Logic bench cases for a railed loop and for N written while locked (open: logic bench not built; the
       flags and the detector are in the closed-loop run)
   * - 3
     - The ring's fixed current followed the bias resistor as 1/R², so the top band missed 6 GHz at ss and the
       bottom band missed 3 GHz at ff.
     - high
     - A 2-bit range scales the ring's fixed current and the pump unit together (0.7, 1, 1.4, and 1.7 for the
       fourth code), searched before the band.
     - Oscillator rows at every corner, both temperatures, doubled wires (open: oscillator bench not built)
   * - 4
     - The lock monitor counted through standby, raised lol and re-ran the search on every wake; a dead ring
       stalled the count handshake so cal_fail never rose.
     - high
     - Monitor frozen in standby, first two windows after wake ignored, handshake times out to a count of zero.
     - Logic bench cases for standby and wake and for a dead ring (open: the logic bench around the model is not
       built; the cocotb cases of pll_ctrl alone cover the frozen monitor, the ignored windows and a dead fb_clk)
   * - 5
     - Bias current noise reaches the ring frequency, 11 ps of jitter from a 10 µA branch.
     - high
     - Ring and pump bias lines low-passed below 300 kHz with a start-up bypass; bias is a source in the model.
     - Model jitter row with the bias source shown (open: model not built)
   * - 6
     - The first search decision came 32 ns after the clamp closed, with C1 up to 284 mV short of vmid.
     - high
     - Clamp from bias enable, a vmid driver that settles to 2 mV in 200 ns, 64 cycles of precharge.
     - Model cold lock from C1 at 0 V, bias bench vmid settling (open: model and bias bench in sign-off not
       built; the bias block's own testbench measures the settling)
   * - 7
     - On wake the detector's up was already set, so the pump pushed 160 fC and the loop could slip a cycle.
     - medium
     - The detector is held cleared through standby and released, with the pump, on the falling reference edge
       after the divider restarts.
     - Model relock run and a transistor wake run of pfd, cp and lpf (open; the retimed release is in the logic
       and in the closed-loop start-up, which uses the same sequence)
   * - 8
     - The hold switch sat at mid-rail in series with R with 0.33 V of drive at ss, and 5.8 kΩ of it pulled the
       phase margin to 52.9°.
     - medium
     - Bottom-plate NMOS switch with full gate drive, below 5 % of R, its resistance in the model.
     - Filter testbench (on-resistance and leakage at 125 °C) and model phase margin (open: model not built)
   * - 9
     - With 15 mV per device one pump source pair gave 45 % mismatch at ss, using the whole static phase error
       budget.
     - medium
     - Matching devices are repeated unit instances (15 mV/√n), up-down sigma at most 15 %, reset pulse at most
       50 ps, the pump bench prints every seed's static offset.
     - Pump bench static_offset_ps over 20 seeds (open: pump bench not built)
   * - 10
     - The first loop values gave 10.9 MHz with 1.5 dB peaking, leaving only ×0.53 to ×1.37 of loop gain inside
       6 to 15 MHz.
     - medium
     - Icp 32 µA, R 11 kΩ, C1 9 pF, C2 0.5625 pF, Kvco 2.3 GHz/V, for 9.25 MHz and ×0.63 to ×1.62.
     - Model bandwidth and phase-margin rows (open: model not built)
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
     - Buffer bench duty rows over 20 seeds at both temperatures (open: buffer bench not built)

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
     - Oscillator bench (not built yet: pending as the range rows); the loop bench already chooses its band
       at vmid
   * - 15
     - lock stayed high through standby and relock, so an SoC waiting on lock could ungate an unsettled clock.
     - medium
     - lock goes low on sleep and stays low until 16 clean cycles after wake; the monitor ignores its first two
       windows.
     - In the logic (pll_ctrl); the cocotb case standby_and_wake checks that lock falls with the pump at sleep
       and rises once, 16 clean cycles after wake, and wake_needs_clean_cycles that a flagged cycle delays it
       (covered; the self-checking logic bench around the model is not built yet)
   * - 16
     - The hold switch does not protect C1 from pump leakage on vctrl. 20 nA at 125 °C drags C2 and C1's
       floating bottom plate below ground, turns the switch on, and loses 0.4 pC in 20 µs (42 mV, 1.9 % of f).
     - high
     - All leakage on vctrl, pump included, is held to the 0.9 nA budget, or vctrl is driven to its held value
       in standby; droop is measured on cp and lpf together.
     - The filter testbench shows the case at ff 125 °C: 20 nA for 20 µs drags the bottom plate to -43 mV
       and C1 loses 49.5 mV; the pump leaks 10 to 12 nA with en low there (open: pending as standby_droop)
