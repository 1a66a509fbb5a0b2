# goulockringpll

goulockringpll is a low-power clock generator for a system on chip, built as transistors on the open
ASAP7 FinFET kit. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 12 to 24
(even) to give 3.0 to 6.0 GHz from a three-stage current-starved ring with a 6-bit capacitor band and a
2-bit current range. It runs at 0.7 V ±5 % from -40 to 125 °C. In standby the ring stops, C1 of the loop
filter is isolated by a switch and the codes stay in their registers, so a wake is a short phase correction
instead of a cold lock.

```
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
 pll_ctrl (SystemVerilog, ref domain): registers, range and band search, sequencing, lock monitor
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file. The logic is
`rtl/pll_ctrl.sv`, run inside the closed-loop deck through ngspice's d_cosim with a Verilator library.

## Results

The transistor figures are from the schematic (transistor netlists with stated wire loads, no layout), and
the model figures from the phase-domain model on block runs of that schematic. The table comes from `signoff
run signoff/pll.toml` on a clean clone at the corners of the locked limits: tt (TT, 0.70 V, 25 °C), ss (SS,
0.665 V, -40 °C, passives +20 %) and ff (FF, 0.735 V, 125 °C, passives -20 %), in the sign-off run of commit
7bbf59c. It predates the loop bench's 100 ps start, its comparison on the overshoot and the model's measured
pump on-time, which have been run by `signoff sim` at single corners only (below), so the next sign-off
run renews it. Only SIGNOFF PASS is signed off, and every row that is not met is on the pending list.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lock at 5 GHz (loop.locked) | 1 | 1 | 1 | 1 | loop bench, schematic |
| Static phase error before trim | ≤ 25 ps | 13.3 ps | 13.9 ps | 16.3 ps | loop bench, schematic |
| Power at 5 GHz, buffer included | ≤ 12 mW at tt (stretch 8) | 2.04 mW | 1.48 mW | 2.46 mW | loop bench, schematic |
| Closed-loop -3 dB bandwidth | 6 to 15 MHz | 10.1 MHz | 8.2 MHz | 11.7 MHz | model bench, model |
| Phase margin | ≥ 55° | 62.7° | 62.4° | 62.0° | model bench, model |
| Integrated jitter, 10 kHz to 100 MHz | ≤ 5 ps (stretch 3.5) | 2.70 ps | 2.96 ps | 3.06 ps | model bench, model estimate |
| Cold lock with band search, N = 20 | ≤ 5 µs | 3.19 µs | 3.34 µs | 3.06 µs | model bench, model |
| Model against transistors, settling | ≤ 50 % (stretch 20) | 2.4 % | 0.9 % | 6.2 % | loop bench, model and schematic |
| Model against transistors, peak error | ≤ 50 % (stretch 20) | 4.2 % | 3.9 % | 12.3 % | loop bench, model and schematic |
| Logic bench failures, cases, unknowns after reset | 0, ≥ 6, 0 | 0, 34, 0 | | | logic bench, RTL (no corner) |

With the 100 ps start (loop bench at ss, `signoff sim` at commit 55c3001 on the circuits of this table):
start error 99.7 ps against 100.0 predicted, criterion first held at compared edge 135 of 156, locked,
static phase error 14.1 ps, power 1.477 mW, settle_error_pct 0.34 and peak_error_pct on the overshoot 7.00
(31.7 ps on transistors against 29.5 ps on the model). The model bench at tt with the measured pump
on-time (39.4 ps, commit 07a613d) gives 2.66 ps of jitter, the pump's share 0.92 ps. The worst jitter over
every run that CI made in the run of the table is 3.19 ps, from the model bench at ss and 125 °C (run for
the relock row). At the passive crossing ss with R and C at -20 % the model bench gives 7.15 MHz and 56.8°
at -40 °C and 6.47 MHz and 55.3° at 125 °C (commit 07a613d), and at ff with R and C at +20 % it stalls.

The static phase error is the settled loop offset (10.5, 11.1 and 12.4 ps) plus the largest shift of the
pump's static offset over 20 mismatch seeds (2.8, 2.8 and 4.0 ps). The jitter and phase noise are estimates
from simulated sensitivities and device noise, not from a noisy transient, and no random jitter is claimed
from the noiseless loop runs. By source (ps rms, model bench):

| Source | tt | ss | ff |
|---|---|---|---|
| Ring stage nodes | 1.32 | 1.51 | 1.44 |
| Ring tuning and starve lines | 1.98 | 2.24 | 2.18 |
| Pump | 1.04 | 0.98 | 1.30 |
| Bias line (nbias) | 0.50 | 0.52 | 0.50 |
| Filter resistor | 0.52 | 0.48 | 0.73 |
| Reference and divider | 0.15 | 0.13 | 0.16 |
| Total | 2.70 | 2.96 | 3.06 |

![Phase noise by source at ff](doc/plots/phase_noise_ff.png)

Phase noise by source at ff, from the model bench of that sign-off run (model), drawn by
`doc/plots/plot_phase_noise.py`.

Other figures of the same runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| Range and band kept by the search at vmid | 01, 32 | 01, 30 | 00, 22 |
| Ring at vmid in that band (block run, 4 ps step) | 5.041 GHz | 5.033 GHz | 4.964 GHz |
| Kvco in that band (block runs at vmid ± 50 mV) | 2.56 GHz/V | 2.16 GHz/V | 3.67 GHz/V |
| Pump code loaded by the logic, Icp | 8, 30.6 µA | 8, 24.4 µA | 8, 30.2 µA |
| Start error at the first compared edge | 240.9 ps | 264.4 ps | 88.5 ps |
| Settling criterion, the two 20-cycle means | -10.49, -10.46 ps | -11.42, -11.07 ps | -12.37, -12.37 ps |
| Compared edge at which the criterion first holds (of 186) | 120 | 153 | 108 |
| lock rises (from the start of the run) | 344 ns | 352 ns | 328 ns |
| Preset frequency error (loop_preset_error_pct) | 0.094 % | 0.066 % | 0.056 % |
| Settling time, transistors and model | 276 and 270 ns | 371 and 375 ns | 139 and 130 ns |
| Peak error, transistors and model | 251.4 and 240.9 ps | 275.5 and 264.7 ps | 100.9 and 88.5 ps |
| R, C1, C2 and hold switch fitted from the filter's AC run | 11.0 kΩ, 9.00 pF, 0.563 pF, 363 Ω | 13.2 kΩ, 10.80 pF, 0.675 pF, 413 Ω | 8.8 kΩ, 7.20 pF, 0.450 pF, 336 Ω |
| Bias start-up, nbias within 1 % of its final value | 156 ns | 227 ns | 104 ns |
| Transistors in the core | 450 | 450 | 450 |

Cold lock at the ends of N comes from the same model bench at tt run by hand with MODEL_COLD_LOCK_ALL=1,
because its searches at 3 and 6 GHz add about 20 ring runs and CI does not run them: 3.14 µs at N = 12
(bandwidth 9.8 MHz, phase margin 62.7°) and 3.14 µs at N = 24 (12.3 MHz, 62.2°), against 3.16 µs at N = 20.
Each is the bias start-up (156 ns at tt), 624 search cycles and the slowest acquisition. That hand run came
before the logic's 8 start cycles, which add 8.5 reference cycles (34 ns) to every cold lock, and it was not
repeated: its N = 20 figure was 3.16 µs against the 3.19 µs above.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

Lock transient at tt, from the loop bench of that sign-off run (schematic), drawn by `doc/plots/plot_lock.py`.
The model, which has no static offset, settles to 0 ps and the transistors to their offset of -10.5 ps.

CPU time of each bench and corner in that sign-off run, one ngspice thread a run, with the benches of all
corners running side by side on 8 cores:

| Run | tt | ss | ff |
|---|---|---|---|
| Loop bench, 200-cycle transistor loop | 1391 s | 1411 s | 1363 s |
| Loop bench, 21 pump offset runs | 506 s | 510 s | 502 s |
| Loop bench, ring and pump block runs | 65 s | 66 s | 73 s |
| Model bench, ring and pump block runs | 65 s | 66 s | 72 s |
| Model bench, filter, kick, noise and bias runs with the model | 193 s | 193 s | 182 s |
| Logic bench (34 cases and the reset test) | 11.5 s, no corner | | |

A 20-cycle timing run of the whole transistor deck at tt took 164 s of CPU (8.2 s a cycle, an earlier run
by hand), and the 200-cycle loop stays under 30 minutes a corner, so the two-run form is not used. In this
sign-off run the spec group took 1808 s of wall time and the whole `.ci/run` 32 min 41 s on 8 cores.

### How the figures are made

One script, `bench/loop.py`, serves the `model` and `loop` benches of `signoff/pll.toml`. Both start with
block runs at the corner, through the corner's header and netlist:

1. The logic's own search (`model/sequence.py`, the same decisions and cycle counts as pll_ctrl) picks range
   and band, with each count taken from a ring run at vmid. A ring run has the real bias, the idle pump on
   the bias line, its next stages and pll.sp's wire loads, raises en at 1 ns, and counts ring cycles 6 to
   16, which agree with cycles 100 to 140 within 2 ppm since the band capacitors' channels are held.
2. Two more ring runs at vmid ± 50 mV give Kvco in the kept band, and an interpolation with one check run
   gives the preset vctrl for 5 GHz.
3. The pump code is read from pll_ctrl's own pump_code table (code 8 for N = 20), and Icp is the pump's
   sink current at that code.

The model bench then fits R, C1, C2 and the hold switch's resistance to an AC run of `spice/lpf.sp`, runs
the ring's impulse sensitivity (24 charge kicks of 1 fC in one transient, against an unkicked run), .noise
of the ring at 16 bias points across its cycle, .noise of the ring's tuning and starve lines, of the pump's
output in the on state and of nbias through its filter, and a start-up run of the bias. The model in
`model/` combines them as described below.

The loop bench runs 21 aligned-edge runs of the bias, detector and pump (nominal, and 15 mV sigma threshold
mismatch on fixed seeds 1 to 20) for the static offset, two at a time beside the rest of the bench, so that
a corner never keeps more than three ngspice runs busy. The whole core then runs in transistors for 170
reference cycles with pll_ctrl in d_cosim. The bench writes NDIV, BAND and CTRL (enable and manual codes)
through the register port, and the logic loads the pump code itself. The bench checks the code that the
logic drove (`icp_code_logic`). vctrl and C1 start at the preset.

The disturbance is the specification's 100 ps phase step. pll_ctrl raises osc_en on reference edge 6,
releases the divider on edge 14 and the detector on the next falling edge, so edge 15 is compared first,
and its error is the ring's phase at the release plus the dividers' fixed latency. A start run of the core
at the preset (the loop's own deck up to the first compared edge, with the logic's outputs played back from
a file) predicts that error, and the bench stretches reference cycle 10 by the delay that leaves it at
100 ps. The bench prints the prediction and the measured start_error_ps, and prints no comparison with
the model unless the start lies within 90 to 110 ps. The figures are:

| Figure | Definition |
|---|---|
| settling criterion | two successive 20-cycle means of fb - ref agree within 1 ps with lock high (printed as criterion_mean_previous_ps, criterion_mean_last_ps and the edge at which it first holds) |
| locked | 1 when the criterion holds, every feedback edge of the last 20 reference cycles is within 25 ps of its reference edge, and pll_ctrl's lock is high throughout them |
| static_phase_error_ps | magnitude of the settled mean (the last 20 cycles), plus the largest shift of the pump's static offset over the 20 mismatch seeds from the nominal one |
| power_mw | mean supply power of the core over those 20 cycles, buffer included (the logic and the bench's reference drivers are not on this supply) |
| loop_preset_error_pct | frequency error of the preset, (settled vctrl - preset vctrl) × Kvco over 5 GHz |
| settle_error_pct | the model run from the same start error and preset frequency error against the transistors, on the settling time from the first compared edge until the error stays within 5 ps of the settled mean |
| peak_error_pct | the same comparison on the overshoot, the largest error of the opposite sign to the step from the settled mean; a response with no overshoot fails |

The 170 cycles are what ss needs after a 100 ps start (the criterion first held at compared edge 135 in
the loop bench at ss) plus one 20-cycle window.

The loop takes trap with a 4 ps maximum step and the ring's block runs 2 ps, and a run that stalls fails.
At 4 ps the block runs stalled at ring start in 21 of 21 runs at ff -40 °C and in 1 to 8 % of the band
sweeps, and at 2 ps none of 84 did, so the ring in the loop runs about 0.1 % below its preset and the pump
pulls it in. The pump's offset runs keep 1 ps. With the default
chgtol the truncation-error estimate never cuts a step, so runs can stop with "timestep too small" at
codes and corners that move with each design change, and a smaller chgtol that cures it makes the loop
three to six times as long (design notes, "Step control off under the default chgtol"). The loop deck
carries `rshunt=1e10`, because its operating point at ss -40 °C needs it, and the block runs that set the
presets carry it too. `make timestep` runs the ring, pump offset and 20-cycle loop decks at 1 to 5 ps at tt
and at ff with R and C at +20 % and writes "Time step of the transistor runs". The committed copy of that
document comes from a run at chgtol=1e-18 and has not been made again at the present setting, which takes
about an hour of CPU.

### Block benches

The `osc` bench (`bench/osc.py`) runs the loop bench's ring block run (real bias, idle pump on nbias, the
divide-by-2 and buffer as loads, 2 ps maximum step, rises 6 to 16 after en). f_low_ghz is range 00, band 63
and f_high_ghz range 11, band 0, both with vctrl at vmid. overlap_pct is the least overlap of a band and the
next code between the window ends (0.2 V and vdd - 0.2 V), as a share of their mean distance at those ends,
judged on the pairs that `make osc-sweep` shows worst. That target runs every range and band at both ends
(about 75 minutes of CPU a corner at 4 ps) and records each run in `doc/osc_sweep.csv`, stalls included. Its
tt sweep gave 2.375 and 17.06 GHz at the range ends and a least overlap of 38.3 % (range 11, bands 1 and 2),
and its ff 125 °C sweep 2.552 and 18.96 GHz and 47.6 % (commit 54f48ca and 6b08e31, block runs at 4 ps).

![Ring tuning at tt](doc/tuning_curves.png)

Ring tuning at tt, from the osc sweep at commit 54f48ca (schematic, 4 ps block runs), drawn by
`make tuning-curves`: the end bands of every range and the band that the search keeps for 5 GHz (range 01,
band 32). The grey band is 3 to 6 GHz and the grey line is vmid.

The `pump` bench (`bench/pump.py`) runs the detector and pump at the codes that the logic sets, for the
nominal devices and 20 mismatch seeds, each cut to one aligned edge and one at its own lock offset. The
spur is 20 log10(Kvco·A/(2 fref)), with A the fundamental of the pump current at lock times the filter's
impedance at 250 MHz from an AC run. Nine nominal runs from -20 to 20 ps give the detector-pump gain and any
dead zone. At the commit of the present detector (8116179) it gave -88.6, -91.8 and -83.3 dBc at tt, ss and
ff (worst of 20 seeds), static offsets of -7.07, -6.69 and -8.39 ps nominal and 10.2, 9.5 and 12.8 ps for
the worst seed, and no dead zone, with the gain near zero within 2.7 % of Icp.

The `buffer` bench (`bench/buffer.py`) records the ring's oscb once at the 5 GHz preset and plays it into 21
runs of the buffer alone into 10 fF (nominal and 20 seeds), skipping 60 cycles of the coupling's settling
and taking two 10-cycle windows that must agree within 0.05 %. At commit f8d0bb4 (block runs at 4 ps) the
duty over the seeds was 48.02 to 49.98 % at tt 125 °C, 47.49 to 49.96 % at ss -40 °C, 47.78 to 50.53 % at ss
125 °C and 48.53 to 50.00 % at ff 125 °C. The planted fault `tests/faults/outbuf_last_pmos_narrow.patch`
gives the last stage's PMOS 4 fins instead of 12, and the lowest seed's duty falls to 29.5 to 35.7 %.

The `standby` bench also floats C1 for 20 µs at 125 °C in a run of the pump, filter and bias (`bench/pllbench/
droop.py`), as pll_ctrl drives hold and cp_en, and prints the droop of C1 and of vctrl and the charge lost:
0.059 mV, 0.073 mV and 0.69 fC at tt and 0.030 mV, 0.051 mV and 0.51 fC at ss (standby bench, commit
212b2e2), against the 2 mV that the architecture allows. The model bench runs the same droop at its corner
and starts the relock model from it (`model/relock.py`), with the logic's wake sequence, until the phase
error stays within 20 ps: 216 ns at tt and 260 ns at ss at 125 °C (model bench, commit 212b2e2). `make
wake-run` runs one wake of the whole core on transistors at tt (doc/wake_run.rst): no stale pulse is pumped
before or at the first compared edge, and the error falls from 78.8 ps through zero (1979 s of CPU).

With every stated wire load doubled, `doc/wire_margins.rst` (made by `make wire-margins` from `signoff sim`
runs at commit 8976015) shows no row of the model, loop and standby benches losing its limit; the largest
move is the static phase error at tt, 13.3 to 19.2 ps, and at ff doubled it is 22.45 ps against 25 ps.
`doc/crossings.rst` (`make crossings`) holds the model and standby benches at the crossings of the
specification's ranges, where two of the five stopped in a ring block run at 4 ps.

### Standby

In standby pll_ctrl freezes the lock monitor, stops the pump, holds the detector, opens C1's switch and
then stops the ring, the divider and the buffer. The ring's en stops only its first stage, and its
reference branch, vn mirror and tuning transconductor keep running, so the core still draws about 1 mW in
standby at tt. A cut of every ring branch and of the vmid follower reached 22 µW, but the loop could not
be run with it in sign-off (design notes, "Standby cut taken out again"), so it is not in the design yet.

The `standby` bench (`bench/standby.py`) ramps the supplies from 0 V (no operating point, because the core
has none at ss -40 °C without a shunt, and vctrl and C1 can't carry one), brings the core up at 5 GHz at
the codes that the logic sets, asserts sleep, and lets pll_ctrl sequence the standby. It takes the core's
mean supply power over a window once two successive 5-cycle windows agree within 1 % or 0.5 µW. The
project's own row standby_power holds it to 50 µW at tt, and standby_power_corners prints it at every
corner as a stretch row. standby_power is pending.

## Phase-domain model

`model/` is a Python package (NumPy, SciPy, python-control). `model/transfer.py` holds the open-loop gain
G = Icp·Z(s)·Kvco/(N·s), with the hold switch's resistance in series with R, and the noise transfers: reference
and divider N·G/(1+G) (low-pass), pump 2π/Icp times that (low-pass), filter resistor (band-pass) and ring
1/(1+G) (high-pass), with the -3 dB bandwidth and the phase margin. `model/noise.py` integrates the sum to
σ = sqrt(2∫L(f)df)/(2πf0) from 10 kHz to 100 MHz at 5 GHz. The sources are:

| Source | From |
|---|---|
| Ring stage nodes | impulse sensitivity from the kick run, times the device noise of .noise at 16 bias points across the cycle |
| Ring tuning and starve lines | .noise of vp and vn, through the ring's measured sensitivity to them |
| Bias | .noise of nbias through its filter, through the ring's and the pump's sensitivity to it |
| Pump | .noise of the output current in the on state, scaled by the time either switch is on at lock, from a detector and pump run at the corner with fb moved by the static offset (printed as pump_on_time_ps) |
| Filter resistor | 4kTR |
| Reference and divider | the -150 dBc/Hz reference floor, and an estimate (not a run) that the divider adds a floor equal to the reference's at the detector |

The kit's model cards set no noise parameters, so the flicker noise is BSIM-CMG's default and not a
calibrated level (one nmos_lvt of 4 fins at 26 µA into 2 kΩ gives 150 nV/√Hz at 1 kHz and a 6.9 nV/√Hz
floor). The ring's close-in noise rests on that default. The jitter is an estimate from simulated
sensitivities and device noise, never from a noisy transient.

`model/timeloop.py` runs the loop a reference cycle at a time, with the filter solved exactly between edges
and each pump pulse as wide as the phase error. It serves the comparison with the transistor loop, the
cold lock and the logic bench's plant. It leaves out the dead zone, the reset pulse, mismatch, the pump's
compliance, leakage and the clamp's settling, and takes the frequency as linear in vctrl within a band.
Cold lock (`model/coldlock.py`) adds the bias start-up from its run, the search cycles of `model/sequence.py`
and the acquisition from vmid with the kept band's residual error, until 64 cycles pass with no phase error
over 60 ps (the smallest flag threshold of the detector over the corners), the worst of 16 start phases of
the divider against the reference.

## Control logic

`rtl/pll_ctrl.sv` runs on ref_clk. In automatic mode it closes the clamp and precharges C1 for 64 cycles,
searches the range at mid-band and then the six band bits from the top, and counts the neighbour of the last
code to keep the nearer one. Each step holds its code for 8 cycles, counts feedback edges over 32 reference
cycles (range and the three upper band bits) or 64 (the rest and the neighbour), and gives the count 8 cycles
to cross from the fb_clk domain, so a search takes 624 cycles (544 when it ends at band 63). cal_fail rises
when the kept code is 4 or more counts off its window, and the pump then stays off until a restart. cp_en
biases the pump whenever the search or the loop runs, with the pfd held by pfd_rst, so that the pump's dump
node has settled to vctrl before the first compared edge. After a good search, and on every manual start or
wake, the ring runs 8 cycles with the pump biased, then the divider is released on a rising reference edge
and the pfd on the next falling edge.
Lock rises after 64 cycles with neither early nor late, and lol (4 flagged cycles in 16, or a 256-cycle count
off by 2 or more) starts a new search, as do an accepted NDIV write and CTRL's restart bit. In standby the
codes stay, and a wake releases the loop without a search and holds lock low until 16 clean cycles.
The bias must be enabled before CTRL's enable by at least its start-up time (about 0.25 µs at ss), because
the first count comes 72 cycles after the search starts and the logic has no bias-ready input.

| Addr | Register | Contents |
|---|---|---|
| 0 | CTRL | bit 0 enable, bit 1 restart calibration, bit 2 manual codes |
| 1 | NDIV | N/2, 6 to 12; other values are refused and set err; an accepted write restarts calibration and loads the pump code |
| 2 | ICP | pump code, loaded from N (8 for N = 20), writable as a trim |
| 3 | BAND | range[7:6] and band[5:0] in use; writable with manual codes or while disabled |
| 4 | STATUS | bit 0 locked, bit 1 lol (sticky), bit 2 cal_done, bit 3 cal_fail, bit 4 err |

The `logic` bench (`bench/logic.py`) runs 34 cocotb cases under Icarus, closed around the model's plant
(`tests/cocotb/plant.py`, a `model.timeloop.Core` on the ring's tuning table from the vco testbench at tt,
`tests/cases/ring_tuning_tt.csv`, made by `make tuning-table`) and on a fixed feedback clock, and a reset
test that fails on any unknown output after reset. Each search is replayed through `model/sequence.py` with
the RTL's own counts, and the trials, kept codes, cal_fail and cycle count must match.

### Logic flow

`flow/run.sh` takes `rtl/pll_ctrl.sv` through the kit's stock OpenROAD flow for ASAP7 (OpenROAD-flow-scripts
in `$FLOW_HOME`) into `build/flow`, synthesised at the slow (WC) corner, and then times the routed design at
the slow and fast corners with a 5 % derate (`flow/sta.tcl`). ref_clk is constrained at 250 MHz and fb_clk
at 2 GHz, the fastest feedback clock the logic can see, and the two are asynchronous groups because only a
synchronised request and acknowledge cross. The `flow` bench (`bench/flow.py`, `make flow`) runs it and
fails on a missing or unread report. In its run at commit 0cf9534 (routed logic) the design routed with 0
violations, with a worst setup slack of 0.033 ns at the slow corner and a worst hold slack of 0.024 ns at
the fast corner, both with the derate. The logic is 1094 cells (no fill or tap cells) on 137.7 µm² and
draws 0.077 mW at the slow corner and 0.127 mW at the fast corner at 250 MHz (OpenSTA's default switching
activity). The flow takes about 4.5 minutes of wall time and 245 s of CPU on one thread.

## Set-up

Two commands do all the set-up on a fresh machine. Run the closed loop at the typical corner (block runs,
then the transistor loop with the logic in d_cosim):

    make loop

Run the tests (measurements, the model, the logic's cocotb cases):

    make test

Both start with `make setup` (`scripts/setup.sh`), which `.ci/run` calls too. It installs each missing tool
(ngspice, Verilator, Icarus Verilog, make, g++, patch) from Debian's packages with apt-get, and NumPy, SciPy,
python-control, Matplotlib, cocotb 2.1.0 and pytest with pip when they can't be imported. Three things that
the project needs come from no package, and setup stops with a plain message when one is missing: the
ASAP7 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with openroad and yosys, and the
sign-off command `signoff`. The figures here were made with ngspice 45 and
Verilator 5.046, and d_cosim with a Verilator library needs an ngspice that has `vlnggen`.

`signoff run` judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `make signoff` runs the
whole sign-off, and `bash .ci/run` does what CI does.

## Blocks

| Block | File | Ports | Function |
|---|---|---|---|
| bias | `spice/bias.sp` | vdd vss en nbias vmid | beta multiplier with a Vgs/R loop against temperature, 4 µA unit stacks on nbias low-passed by 8 MΩ and 5 pF (about 4 kHz at tt) with a 300 ns start-up bypass, vmid follower with its own tail bias |
| pfd | `spice/pfd.sp` | vdd vss ref fb rst up upb dn dnb early late | tri-state detector with NAND reset, rst holds it cleared, early and late flag a lead of more than about 60 to 120 ps by corner (detector testbench) |
| cp | `spice/cp.sp` | vdd vss up upb dn dnb icp[3:0] range[1:0] en nbias vctrl | current steering into a dump node held at vctrl, Icp = code × 4 µA × range factor from repeated unit stacks |
| lpf | `spice/lpf.sp` | vdd vss vctrl vmid hold clamp | R, C1, C2 with an NMOS switch at C1's bottom plate (hold) and clamps to vmid (clamp) |
| vco | `spice/vco.sp` | vdd vss vctrl band[5:0] range[1:0] en nbias out outb | three starved stages, 6-bit binary MOS band capacitors whose channels are held at vdd while off, range 0.7, 1.0, 1.4 or 1.7 of a 640 µA reference branch |
| div2 | `spice/div2.sp` | vdd vss clk rstn q qb | TSPC divide-by-2, held with q low in reset |
| divn | `spice/divn.sp` | vdd vss clk m[3:0] rstn fb | Johnson counter of m = 6 to 12, restarting one clock before an fb edge |
| outbuf | `spice/outbuf.sp` | vdd vss in en out | AC coupling into a self-biased inverter, then a chain into 10 fF |

In standby all leakage on vctrl counts against C1's budget of 0.9 nA at 125 °C, the pump's included, because
C1's floating bottom plate follows vctrl down and turns the hold switch on below ground.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll.sp`, which wires them |
| `bench/` | testbench decks of the blocks, `loop.py` (the model and loop benches), `standby.py` (the standby bench), `logic.py` (the logic bench) and their measurements |
| `model/` | the phase-domain model and the calibration sequence that the logic follows |
| `scripts/` | `setup.sh`, the set-up of tools and packages, and `timestep.py` (make timestep) |
| `rtl/` | `pll_ctrl` and its co-simulation wrapper and build |
| `flow/` | the logic's OpenROAD flow script, its configuration, SDC and STA script |
| `tests/` | pytest tests and the cocotb benches, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | design review and design notes |
