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
 pll_ctrl (SystemVerilog, ref domain): registers, start-up and standby sequencing, lock monitor
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file. The logic is
`rtl/pll_ctrl.sv`, run inside the closed-loop deck through ngspice's d_cosim with a Verilator library.

## Results

All figures below are from the schematic (transistor netlists with stated wire loads, no layout), made by
`signoff run signoff/pll.toml` (loop bench) at the corners of the locked limits: tt (TT, 0.70 V, 25 °C), ss (SS,
0.665 V, -40 °C, passives +20 %) and ff (FF, 0.735 V, 125 °C, passives -20 %). The run ends SIGNOFF OPEN: the rows
below are met, and every other row is on the pending list.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lock at 5 GHz (loop.locked) | 1 | 1 | 1 | 1 | loop bench, schematic |
| Static phase error before trim | ≤ 25 ps | 5.4 ps | 19.9 ps | 7.6 ps | loop bench, schematic |
| Power at 5 GHz, buffer included | ≤ 12 mW (tt) | 1.18 mW | 0.83 mW | 1.83 mW | loop bench, schematic |

The static phase error is the closed loop's own offset (0.7, 15.8 and 2.0 ps) plus the largest shift of the pump's
static offset over 20 mismatch seeds (4.7, 4.1 and 5.6 ps). Other figures of the same runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset range, band | 01, 33 | 01, 30 | 01, 37 |
| Ring at vmid in that band (block run) | 4.999 GHz | 5.021 GHz | 5.019 GHz |
| Kvco at 5 GHz (block run) | 2.36 GHz/V | 2.05 GHz/V | 2.28 GHz/V |
| Pump code, Icp | 8, 31.0 µA | 12, 37.2 µA | 6, 30.8 µA |
| lock rises (from the start of the run) | 372 ns | 376 ns | 364 ns |
| CPU time of the 120-cycle loop run (local; CI on a clean clone: 883, 905, 864 s) | 946 s | 946 s | 906 s |
| Transistors in the core | 432 | 432 | 432 |

A 20-cycle timing run of the whole transistor deck at tt (the loop bench with LOOP_CYCLES=20, run by hand
before the counter's restart state was changed) took 130 s of CPU at a 4 ps step and 429 s at 1 ps, for 432
transistors. The full run stays well under 30 minutes a corner, so the plan's two-run fallback is not
used. No random jitter or phase noise is claimed from these noiseless transients.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

### How the loop figures are made

The loop bench (`bench/loop.py`, the `loop` bench of `signoff/pll.toml`) first runs the blocks it needs at
the corner. The band search runs the ring with its bias, the idle pump on the bias line and its next stages,
with vctrl at vmid, as the logic's search does. Two more ring runs at vmid ± 50 mV give Kvco and the control
voltage for 5 GHz in the chosen band, and the pump's sink current at code 8 sets the pump code that holds
Icp × Kvco at the plan's 32 µA × 2.3 GHz/V. Twenty-one short runs of the bias, detector and pump with aligned
edges, nominal and with 15 mV sigma threshold mismatch on fixed seeds 1 to 20, give the static offset that
nulls the pump's net charge.

The whole core then runs in transistors for 120 reference cycles with pll_ctrl in d_cosim. The bench writes
NDIV, BAND, ICP and CTRL (enable and manual codes) through the register port, presets vctrl and C1, and steps
the reference phase by 100 ps at cycle 12. The figures are:

| Figure | Definition |
|---|---|
| locked | 1 when every feedback edge of the last 20 reference cycles is within 25 ps of its reference edge and pll_ctrl's lock is high throughout them |
| static_phase_error_ps | magnitude of the mean offset over those 20 cycles, plus the largest shift of the pump's static offset over the 20 mismatch seeds from the nominal one |
| power_mw | mean supply power of the core over those 20 cycles, buffer included (the logic and the bench's reference drivers are not on this supply) |

The loop runs with a 4 ps maximum step. A run that stops with "timestep too small" is repeated at 2 ps and
then 1 ps, and `loop_step_ps` says which step made the figures.

Rows of the specification that are not met or not built yet are listed, each with its reason, in
`signoff/pending`, which CI prints.

## Set-up

Two commands do all the set-up on a fresh machine. Run the closed loop at the typical corner (block runs,
then the transistor loop with the logic in d_cosim):

    make loop

Run the tests (measurements, the model, the logic's cocotb cases):

    make test

Both start with `make setup` (`scripts/setup.sh`), which `.ci/run` calls too. It installs each missing tool
(ngspice, Verilator, Icarus Verilog, make, g++, patch) from Debian's packages with apt-get, and NumPy, SciPy,
python-control, Matplotlib, cocotb 2.1.0 and pytest with pip when they can't be imported. Two things that the
project needs come from no package, and setup stops with a plain message when either is missing: the ASAP7
kit under `$PDK_ROOT`, and the sign-off command `signoff`. The figures here were made with ngspice 45 and
Verilator 5.046, and d_cosim with a Verilator library needs an ngspice that has `vlnggen`.

`signoff run` judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `make signoff` runs the
whole sign-off, and `bash .ci/run` does what CI does.

## Blocks

| Block | File | Ports | Function |
|---|---|---|---|
| bias | `spice/bias.sp` | vdd vss en nbias vmid | beta multiplier with a Vgs/R loop against temperature, 4 µA unit stacks on nbias low-passed by 4 MΩ and 0.25 pF (about 160 kHz at tt) with a start-up bypass, vmid follower |
| pfd | `spice/pfd.sp` | vdd vss ref fb rst up upb dn dnb early late | tri-state detector with NAND reset, rst holds it cleared, early and late flag a lead of more than about 60 to 120 ps by corner (detector testbench) |
| cp | `spice/cp.sp` | vdd vss up upb dn dnb icp[3:0] range[1:0] en nbias vctrl | current steering into a dump node held at vctrl, Icp = code × 4 µA × range factor from repeated unit stacks |
| lpf | `spice/lpf.sp` | vdd vss vctrl vmid hold clamp | R, C1, C2 with an NMOS switch at C1's bottom plate (hold) and clamps to vmid (clamp) |
| vco | `spice/vco.sp` | vdd vss vctrl band[5:0] range[1:0] en nbias out outb | three starved stages, 6-bit binary MOS band capacitors, range 0.7, 1.0, 1.4 or 1.7 of the fixed current |
| div2 | `spice/div2.sp` | vdd vss clk rstn q qb | TSPC divide-by-2, held with q low in reset |
| divn | `spice/divn.sp` | vdd vss clk m[3:0] rstn fb | Johnson counter of m = 6 to 12, restarting one clock before an fb edge |
| outbuf | `spice/outbuf.sp` | vdd vss in en out | AC coupling into a self-biased inverter, then a chain into 10 fF |

In standby all leakage on vctrl counts against C1's budget of 0.9 nA at 125 °C, the pump's included, because
C1's floating bottom plate follows vctrl down and turns the hold switch on below ground.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll.sp`, which wires them |
| `bench/` | testbench decks of the blocks, the closed-loop bench `loop.py` and its measurements |
| `rtl/` | `pll_ctrl` and its co-simulation wrapper and build |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | design review and design notes |
