# Suntrim

Suntrim is a self-calibrating nanoamp bias core in SKY130 for the switched-capacitor converter of a wearable patch. A self-biased beta-multiplier reference on res_high_po sets a master current, a six-bit binary-weighted pfet mirror trims it, and a cascoded nfet mirror delivers four 250 nA outputs. A current-controlled ring oscillator, a replica of the converter's pulse generator, runs from a fifth copy of the trimmed current. After reset a successive-approximation search in the control logic counts the ring against a 1 MHz clock and trims the master current until the ring runs at 2 MHz. The code is then held in an always-on register while the analog core sleeps.

```
          VDDA                                                     VDD (always on)
  EN ──────┬──────────────┬───────────────┬───────────────────────────┐
           v              v               v                           │
      ┌─────────┐  vbp ┌─────────┐ itrim ┌──────────┐ IOUT0..3 ──> next stages
      │  bmref  │─────>│  trim   │──────>│   dist   │                 │
      └─────────┘      └─────────┘       └──────────┘ iring           │
      └──── suntrim_core ─────┘    ^           ^         v            │
                                   │ CODE      │    ┌──────────┐      │
                                   │ [5:0]     │    │   ring   │ ring_clk
                                   │   ring_en │    │ CCRO+sq. │───┐  │
                                   │           │    └──────────┘   │  │
                                   │           │  ring_run ^       │  │
                                   │           │           │       v  v
  CLK, RST_N ───────────────> ┌────┴───────────┴───────────┴──────────────┐
                              │ suntrim_ctrl: sync, SAR, counter, code    │──> DONE, CODE[5:0]
                              └───────────────────────────────────────────┘
```

## Results

Every figure below comes from one `signoff run signoff/suntrim.toml` and one `signoff run signoff/suntrim_core.toml` (the runs that `make check` and CI make). suntrim_core, the reference with its trim array, is drawn: every bench simulates Magic's extraction of it (capacitance only) with each group's parallel units merged (`make extract`), and "extracted core" in the table means that netlist. The distribution mirror, the ring and the logic are simulated from their schematics. The loop and refstate benches include the schematic reference directly and say so in their title lines. The bench column names the bench that printed the figure. Both configurations end SIGNOFF PASS. The datasheet, `doc/datasheet.rst`, gives every row with its source and the figures that no row limits.

| Figure | Limit | Worst | Corner | From | Bench |
|---|---|---|---|---|---|
| Ring frequency after the on-chip search, typical (function_typical) | 1.94 to 2.06 MHz | 1.986 MHz, code 25 | tt | extracted core, schematic distribution and ring, RTL in d_cosim | system |
| Ring frequency after the on-chip search (function) | 1.94 to 2.06 MHz | 1.986 MHz | tt (codes 25, 31 and 23 at tt, ss_cold and ff_hot) | extracted core, schematic distribution and ring, RTL in d_cosim | system |
| Calibrated ring frequency, one counted window at the model's code | 1.94 to 2.06 MHz | 2.031 MHz | tt | extracted core | calibration |
| Model against transistors | at most 2% | 0.31% | tt | model and extracted core | calibration |
| Model's search over one trim step and the window phase (project rows) | 1.94 to 2.06 MHz | 1.979 to 2.031 MHz | ff_hot, ss_cold | model from extracted-core block benches | calibration |
| Reset to done | at most 500 us | 468 us | every corner | model with the logic bench | calibration |
| Trim range below untrimmed | at least 25% | 44.5% | ss_cold | model from extracted-core block benches | trim |
| Trim range above untrimmed | at least 25% | 41.2% | ss_cold | model from extracted-core block benches | trim |
| Code steps that lower the frequency | 0 | 0 | every corner | model from extracted-core block benches | trim |
| Enable to all outputs within 1%, codes 0 and 63 | at most 20 us | 13.1 us | tt, code 0 | extracted core | wake |
| Output-to-output mismatch, sigma | at most 3% | 1.61% | tt, 30 samples | extracted core, schematic distribution | mismatch |
| Output change over 1.62 to 1.98 V, codes 0 and 63 | at most 4% | 1.67% | ss_cold | extracted core | supply |
| Quiescent current, ring off, codes 0 and 63 | at most 2 uA | 0.90 uA | tt | extracted core | quiescent |
| Powered-down analog current | at most 50 nA | 1.07 nA | ff_hot | extracted core | sleep |
| Retention register leakage (reported) | none | 0.94 nA | ff_hot | kit cells | sleep |
| Reference loop return ratio | at most -3 dB | -9.09 dB | ss_cold | schematic reference | loop |
| Start-up from 1 us and 10 ms ramps | at most 20 us | 10.4 us (1 us ramp) | tt | extracted core | startup |
| Logic bench failures | 0 | 0 | RTL | RTL in Icarus | logic |
| Drift over 0 to 70 C, code held (stretch) | within 5% | 34% (unmet, stretch) | ss_cold | extracted core | calibration |
| Code 31 to 32 step sigma under mismatch (project row) | at most 0.25 LSB | 0.207 LSB | tt, 30 samples | extracted core | trimstep |
| Smallest bit-group step under mismatch (project row) | at least 0 LSB | 0.60 LSB | tt, 30 samples | extracted core | trimstep |
| Worst calibrated error on each sample's levels (project row) | at most 3% | 1.76% | tt, 30 samples | model on extracted-core levels | trimstep |
| Untrimmed frequency spread, sigma over mean (reported) | none | 4.3% | tt, 30 samples | extracted core | untrimmed |
| Start-up injector after start and in sleep (reported) | none | 0.006 nA and 7e-8 nA | every corner, ff_hot | schematic reference | refstate |
| Core code steps that lower itrim (core_trim_monotonic) | 0 | 0 | every corner | extracted core | core (suntrim_core.toml) |
| Core area (reported) | none | 14790 um2 (82.0 by 180.5 um) | layout | drawn core | suntrim_core.toml |
| Logic setup and hold slack, routing violations | at least 0 ns, 0 | 14.6 ns setup, 0.125 ns hold, 0 violations | slow and fast Liberty, 5% derate | routed logic, stock OpenROAD flow | flow |
| Count sigma of one window from reference noise (reported) | none | 0.029 counts, flip chance 1.16% at the threshold | ss_cold | estimate from .noise, extracted core | refnoise |
| Ring charge per cycle at codes 0 and 63 (reported) | none | 0.468 and 0.440 pC at tt; 0.636 and 0.574 pC at ff_hot | every corner | extracted core, schematic distribution and ring | ringcharge |
| Ring frequency over 1.62 to 1.98 V, code held (reported) | none | 23% to 36% of its 1.8 V value | every corner | extracted core, schematic distribution and ring | ringsupply |
| Highest output current from a 1 us ramp (reported) | none | 1.98 uA (5.3 times final) | ff_hot | extracted core | startup |

The code 31 to 32 step sigma lies close to its limit and depends on the draw. The same 30 seeds give 0.207 LSB on the merged extraction, where each bit group takes one draw for its summed current, 0.269 LSB on Magic's flat extraction, where each unit takes its own, and 0.297 LSB on the schematic. Larger units that would leave a margin miss the wake (`doc/failures.rst`).

The layout of the drawn core is shown in `doc/suntrim_core.png`. Its DRC (KLayout and Magic), LVS and extraction pass in `signoff/suntrim_core.toml`.

`make crossings` ran once outside CI at the six crossings of the specification's ranges (slow and cold at 1.98 V, fast and hot at 1.62 V, each with both passives, and the two corners with their passives swapped). It ran on Magic's flat extraction of the core, which gave the same calibration, wake and start-up figures as the merged one to four digits at the three corners. Every row held there. The worst figures over the crossings were a calibrated frequency of 2.032 MHz (code 6), a wake of 14.8 us, a supply change of 1.81%, a start-up of 13.2 us, a loop return ratio of -8.96 dB and a powered-down current of 1.07 nA. The table is in `doc/design_review.rst`.

## Using it

Two commands are all the set-up that a fresh machine needs. Each creates the Python virtual environment with the pinned packages of `requirements.txt` on first use.

| Command | What it does |
|---|---|
| `make calibrate` | Runs the whole circuit at the typical corner (transistors with the RTL in ngspice's d_cosim) and prints the code found and the ring frequency. |
| `make check` | Builds the sizing tables, the co-simulated RTL and the layout, runs the measurement tests with pytest, then `signoff run` on each configuration in `signoff/`. This is the test command. |
| `make tables` | Sweeps nfet_01v8 and pfet_01v8 in ngspice and writes the gm/ID and delay tables under `build/tables/`. |
| `make ringstart` | Starts the ring from three travelling edges at each corner (outside CI). |
| `make extract` | Extracts the drawn core with signoff and merges each group's parallel units into `build/extracted/suntrim_core.merged.spice`, the netlist that every bench simulates. |
| `make layout` | Draws suntrim_core with the gdstk script and writes `build/gds/suntrim_core.gds`. `make layout-png` also renders `doc/suntrim_core.png`. |
| `make flow` | Takes the control logic through the stock OpenROAD flow at `$FLOW_HOME` for sky130hd (slow and fast Liberty, 5% derate) under `build/flow/` and prints its slack and violations. |
| `make area` | Prints the gate area of each schematic block and the drawn core's area. |
| `make datasheet` | Makes the tables and plots of `doc/datasheet.rst` from the last `signoff run signoff/suntrim.toml`. |
| `make crossings` | Runs the calibration, trim, wake, supply, loop, sleep and start-up benches at the six crossings of `crossings/suntrim_crossings.toml` and prints one table (outside CI). |

The project needs these tools on the path: ngspice 45 with d_cosim, Icarus Verilog 13 (`iverilog`, `vvp`) for the logic bench, Verilator 5 with g++ for the logic that d_cosim runs in the whole-circuit bench (built by ngspice's `vlnggen` script), GNU make, Python 3.11 with `venv`, the sky130A PDK under `$PDK_ROOT`, Magic, Netgen and KLayout (which signoff runs for DRC, LVS and extraction of the drawn core), Yosys with OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME` for the logic's flow, and `signoff`, the sign-off command that judges every bench against the specification's limits. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One hand-written SPICE subcircuit a block: suntrim_bmref, suntrim_trim, suntrim_core (includes the two), suntrim_dist, suntrim_ring, and the analog top suntrim_analog |
| `layout/` | The gdstk script that draws suntrim_core, and the script that renders its picture |
| `crossings/` | The configuration of the crossing corners, run by `make crossings` and never by CI |
| `rtl/` | Control logic in SystemVerilog (suntrim_ctrl) |
| `flow/` | The script, configuration and SDC that take the logic through the stock OpenROAD flow |
| `benches/` | ngspice decks and command benches of `signoff/suntrim.toml` |
| `scripts/` | Sizing tables, the calibration model, the noise estimate, the area report, the datasheet's tables and plots, and the waveform measurements |
| `signoff/` | The sign-off configurations (`suntrim.toml` for every row, `suntrim_core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | pytest tests of the measurement scripts, the logic testbenches, planted faults and test decks |
| `doc/` | Datasheet with its plots, design review and design failures |
