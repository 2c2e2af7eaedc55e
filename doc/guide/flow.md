# Logic flow

The control logic `mdll_ctrl` is laid out on the asap7 standard cells by the kit's stock
OpenROAD flow (OpenROAD-flow-scripts at `$FLOW_HOME`), from `rtl/mdll_ctrl.sv` to a routed
GDS. One script, `flow/run.py`, runs the flow's stages, times the routed block at the slow and
the fast corner, counts the detailed router's design-rule violations and draws the layout. It
is the only layout of the IP, because nothing analog is drawn on ASAP7.

![Routed mdll_ctrl, M1 to M6](../plots/flow_layout.png)

## Running it

You run the flow with

```
make flow
```

which builds in `build/flow/` and copies the layout picture to `doc/plots/flow_layout.png`.
Under sign-off the same script is the `flow` bench (`signoff sim signoff/mdll.toml flow`),
which builds in its own run folder. `python3 flow/run.py --time-only --out build/flow` times
and checks an existing build again without running the flow. The script prints a line as each
stage starts and ends, and stops with exit code 1 and the tail of the stage's log when a stage
fails. Each stage's log is in `stage_logs/` of the run folder, and the flow's own logs and
reports are under `logs/`, `reports/` and `results/` there.

The stages are the flow's make targets `synth`, `floorplan`, `place`, `cts`, `route` and
`finish`, run with `DESIGN_CONFIG=flow/config.mk` on the cores that `--cores` gives (3 by default;
the sign-off bench uses one and takes 4.5 minutes, with the same figures). Yosys reads the
SystemVerilog with its own reader, which takes the escaped clock port `\ref ` as the port
`ref`. The finish stage extracts the routed wires with OpenRCX and the platform's rules into
`6_final.spef`.

## Settings

| Setting | Value | Reason |
|---|---|---|
| `CORNER` | `WC` | Synthesis maps onto the slow cells. The platform's default is the fast corner. |
| `CORNERS`, `SLOW_LIB_FILES`, `FAST_LIB_FILES` | `slow fast`, the platform's WC and BC NLDM lists | Placement, the clock tree and routing repair setup and hold at both corners, not one. |
| `HOLD_SLACK_MARGIN` | 20 ps | Hold is repaired past zero, so that the 5 % derate of the timing step leaves it met. |
| `CORE_UTILIZATION`, `CORE_ASPECT_RATIO`, `CORE_MARGIN` | 40 %, 1, 2 um | A square core with room for the router. The block is 21.9 um square. |
| Clock (`flow/mdll_ctrl.sdc`) | 2000 ps on port `ref` | 500 MHz, above the fastest reference, so the logic also holds through the no-fit cases. |
| Input and output delays | 400 ps (a fifth of the period) on every input but `ref` and every output | The analog flags, the register port and `rst_n` are budgeted against `ref`. |
| Output load | 2 fF | |

asap7's Liberty counts in ps and fF, so the constraint file is written in ps. The platform's
slow Liberty is SS at 0.63 V and 100 C and its fast Liberty FF at 0.77 V and 0 C (RVT cells).
They bracket the IP's supply of 0.7 V +-5 %, but not its junction range of -40 to 125 C.

## Timing and checks

After the flow, the script starts one OpenROAD session a corner (`flow/timing.tcl`). Each reads
that corner's Liberty, `6_final.odb`, the constraint file and `6_final.spef`, propagates the
clock, and derates every cell and net delay by 0.95 early and 1.05 late. Before it takes a
figure, the script checks the session's report:

- every register's clock pin (143 of them) is on exactly one clock, of 2.0 ns period,
- `check_setup` lists no unclocked pin, unconstrained endpoint, combinational loop or clock
  problem.

A register on no clock or on another period, or any line from `check_setup`, stops the script
with exit code 1. The design-rule count is the number of violations in the detailed router's
report of the final route (`5_route_drc.rpt`). It must agree with the last count in the route
log, because the router writes an empty report for a clean route (doc/notes/110). A missing,
cut or unparsed report stops the script as well. The readers are `scripts/flowreport.py`,
with their tests in `tests/test_flow.py`.

## Figures

| Figure | Meaning |
|---|---|
| `setup_slack_ns` | Worst setup slack of both corners, recovery checks included |
| `hold_slack_ns` | Worst hold slack of both corners, removal checks included |
| `drc_violations` | Violations in the detailed router's report of the final route |
| `area_um2` | Area of the logic's standard cells, tap and fill cells left out |
| `power_mw` | `report_power` at the fast corner, every input toggling once in ten cycles and the clock at 500 MHz |
| `cells` | Standard cells of the logic, tap and fill cells left out |

The script also prints each corner's slacks (`setup_slack_slow_ns` and so on) and
`flow_minutes`. The rows flow_setup, flow_hold and flow_drc judge the first three.

The last run, `signoff sim signoff/mdll.toml flow` on commit b920b2f, took 2.98 minutes of
flow on 3 cores (3.1 minutes in all) and read:

| Corner | Setup slack | Hold slack | Power |
|---|---|---|---|
| slow (SS, 0.63 V, 100 C) | 0.181 ns | 0.052 ns | 0.230 mW |
| fast (FF, 0.77 V, 0 C) | 0.400 ns | 0.024 ns | 0.384 mW |

with 0 design-rule violations (the router's iterations left 226, 17, 4 and 0), 1155 cells
of 139.79 um² (143 registers), and 2998 cells of 312.74 um² with the tap and fill cells. The rows
flow_setup, flow_hold and flow_drc are met. The worst setup path is a half-cycle path: the
falling-edge register `pd_en` launches at 1.0 ns plus 0.149 ns of clock tree, and reaches
the output `reg_rdata[3]` through the register read mux against its 0.4 ns budget. The worst
hold path is the lock-error synchroniser's second stage at the fast corner.

## The layout fault

The fault `flow_io_percent` (`tests/faults/flow_io_percent.patch`) writes the I/O budget as
a percentage, `set io_fraction 20` in place of 0.2, so every input and output delay is 40 ns
against the 2 ns clock. The flow runs to its end and the row flow_setup fails by its figure,
setup_slack_ns = -78.25 ns. The worst path runs from the register address `reg_addr` to the
read data `reg_rdata`, a combinational path that would have to fit both 40 ns budgets into one
2 ns cycle. Hold and the design rules stay met (`signoff sim signoff/mdll.toml flow` on a patched copy of
commit 2198bd5, 3.7 minutes on 3 cores). The clock period written in ns stops the script at
its clock check, so it can't serve as the fault (doc/notes/111).
