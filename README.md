# goulockringpll

goulockringpll is a low-power clock generator for a system on chip, drawn as transistors on the open
ASAP7 FinFET kit. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 12 to 24
(even) to give 3.0 to 6.0 GHz from a three-stage current-starved ring with a 6-bit capacitor band and a
2-bit current range. It runs at 0.7 V ±5 % from -40 to 125 °C. In standby the ring stops, C1 of the loop
filter is isolated by a switch and the codes stay in their registers, so a wake is a short phase correction
instead of a cold lock.

```
 ref ─►┌──────┐ up,upb ┌───────┐ vctrl ┌──────────────────┐ osc  ┌────────┐
       │ pfd  │───────►│  cp   │──┬───►│ vco  band[5:0]   │──┬──►│ outbuf │─► clk_out
 fb ──►│      │ dn,dnb │ +repl │  │    │      range[1:0]  │  │   └────────┘
  ▲    └──────┘───────►└───────┘ ┌┴────────────┐─────────┘  ▼
  │  early,late ─► pll_ctrl      │ lpf R C1 C2 │    ┌──────┐  ┌──────────┐
  └──────────────────────────────│ hold clamp  │ fb◄│ divn │◄─│ div2     │
                                 └─────────────┘    │ 6-12 │  │ TSPC     │
 ┌──────┐ nbias pbias vmid                          └──────┘  └──────────┘
 │ bias │──────► cp, vco, lpf
 └──────┘
 pll_ctrl (SystemVerilog, ref domain): registers, start-up and standby sequencing, lock monitor
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file. The logic is
`rtl/pll_ctrl.sv`, run inside the closed-loop deck through ngspice's d_cosim with a Verilator library.

## Results

RESULTS_TABLE

Rows of the specification that are not met or not built yet are listed, each with its reason, in
`signoff/pending`, which CI prints.

## Set-up

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3.11 with the packages that
`.ci/run` installs, the ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff run`
judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Run the closed loop at the typical corner (block runs, then the transistor loop with the logic in d_cosim):

    make loop

Run the tests (measurements, the logic's cocotb cases):

    make test

`make signoff` runs the whole sign-off, and `bash .ci/run` does what CI does.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll.sp`, which wires them |
| `bench/` | testbench decks of the blocks, the closed-loop bench `loop.py` and its measurements |
| `rtl/` | `pll_ctrl` and its co-simulation wrapper and build |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `doc/` | design review and design notes |
