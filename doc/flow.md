# Controller through the stock OpenROAD flow

The controller RTL (`rtl/cicada_ctrl.sv`) goes through the stock OpenROAD flow (ORFS, the Makefile in `$FLOW_HOME`) on sky130hd, with our own `flow/config.mk` and `flow/constraint.sdc`. It comes out as a routed 1.8 V core of 74.8 x 74.8 um, with 39 flip-flops and 2426 um2 of cells (48% of the core). This is the timing and area view of the logic on the kit's standard cells. On the chip the controller runs on our 5 V gates, which is a separate item (`ctrl_gates` in `signoff/pending`).

`make flow` builds the view into `build/flow`. The `flow` bench of `signoff/cicada_lift.toml` (`python3 -m cicada_lift.flow`) builds it again from the RTL in its own run folder, adds the platform's KLayout DRC of the final GDS (`make drc`), and then times the routed database in one OpenROAD session for each corner (`flow/timing.tcl`).

## Result

The figures are as the bench printed them in `signoff sim signoff/cicada_lift.toml flow` at commit 6ee1c25. Three earlier runs of the same files gave the same digits.

| figure | value | limit | worst path |
|---|---|---|---|
| `violations` | 0 | at most 0 | |
| `setup_slack_slow_ns` | 10.0173 ns | at least 0 | EN to `en_sync`, against the 10 ns bound on EN |
| `hold_slack_slow_ns` | 0.2991 ns | at least 0 | removal at `refresh_timer[6]` from `en_sync` |
| `setup_slack_fast_ns` | 9.9739 ns | at least 0 | EN to `en_sync`, against the 10 ns bound on EN |
| `hold_slack_fast_ns` | 0.0880 ns | at least 0 | removal at `refresh_timer[6]` from `en_sync` |

The setup figures are set by the bound that we put on EN. The worst clocked path is LOW into `refresh_hold[1]`, with 20.45 ns of slack at the slow corner after LOW's 25 ns input budget. At the fast corner the worst hold on a data pin is 0.112 ns (`en_meta` to `en_sync`).

`violations` adds up the markers of the detailed router's report (`5_route_drc.rpt`), the nets that `check_antennas` flags after routing, and the markers of the KLayout DRC database (`6_drc.lyrdb`). The router's count must agree with its log and its metrics. A missing report, a line that the parser does not know or counts that disagree fail the bench, and so does any complaint of `check_setup` (an unconstrained endpoint, for example).

The bench took 2.2 CPU-minutes (120.1 s user and 12.7 s system) and 2 min 10 s of wall time, on a machine where other jobs kept the load near 3. The router's pin access takes about 55 s of it, once before global and once before detailed routing.

## Settings

| setting | value | why |
|---|---|---|
| `CORNERS` | `slow fast`, with `ss_100C_1v60` and `ff_n40C_1v95` from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib` | the stock flow repairs only the corners that it loads, and its platform ships only tt. Synthesis stays on the platform's tt library |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold repair after the clock tree found 26 endpoints short of it and inserted 3 buffers |
| derates in the SDC | 0.95 early, 1.05 late | the flow then repairs against the timing that the bench judges. `flow/timing.tcl` sets them again |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40%, 0.60 | the `gcd` example's values. Global routing uses 26% of met1 and met2 and nothing overflows |
| `NUM_CORES` | 1 | every OpenROAD step runs one thread |

The SDC gives the ports these budgets, with a `buf_2` driving each input and 20 fF on each output:

| port | constraint | reason |
|---|---|---|
| `clk` | 50 ns, 0.1 ns uncertainty | 20 MHz |
| `low` | input, at most 25 ns and at least 0 | the comparator decides about 10 ns into phase 1 and takes up to 8.4 ns at ss_cold |
| `en` | at most 10 ns to the synchroniser's clears, no hold check | asynchronous, and its release is resynchronised by `en_meta` and `en_sync` |
| `pump`, `gear[2:0]`, `ready` | output, at most 10 ns and at least 0 | the clock generator gates the next phases with them |

## Limits of this view

The bench times both Liberty corners on one SPEF, which OpenRCX extracts with the platform's nominal rules. The sign-off's own block timing pairs the slow corner with maximum RC and the fast one with minimum RC, about 11% either way, and only the 5% net derate stands in for that here. The GDS gets no LVS and the netlist no gate-level simulation. The platform's KLayout DRC deck sets `threads(4)` itself, for about 6 s.
