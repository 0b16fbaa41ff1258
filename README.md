# Suntrim

Suntrim is a self-calibrating nanoamp bias core in SKY130 for the switched-capacitor converter of a wearable patch. A self-biased beta-multiplier reference on res_high_po and a CTAT current from a gate-source voltage sum into a master current that is nearly flat over temperature, a six-bit binary-weighted pfet mirror trims it, and a cascoded nfet mirror delivers four 250 nA outputs. A current-controlled ring oscillator, a replica of the converter's pulse generator, runs from a fifth copy of the trimmed current. After reset a successive-approximation search in the control logic counts the ring against a 1 MHz clock and trims the master current until the ring runs at 2 MHz. The code is then held in an always-on register while the analog core sleeps.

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
  TRACK, LOAD, CODE_IN ─────> │ suntrim_ctrl: sync, SAR, track, counter   │──> DONE, CODE[5:0]
                              └───────────────────────────────────────────┘
```

## Results

Every figure below comes from the CI run of `signoff run` on the four configurations in `signoff/` (the runs that `make check` makes). The reference with its trim array (suntrim_core), the distribution mirror (suntrim_dist) and the ring (suntrim_ring) are drawn, and every bench simulates Magic's extraction of each (capacitance only), the core's and the distribution mirror's with each group's parallel fingers merged (`make extract`). "Extracted" in the table means those netlists. The wires between the three blocks are still estimated in the analog top, and the logic is simulated from its RTL. The loop and refstate benches include the schematic reference directly and say so in their title lines. The bench column names the bench that printed the figure. All four configurations end SIGNOFF PASS. The system, wake and track rows come from the CI run of 2026-12-23, after the ring decks took the ring bench's chgtol and the wake bench its held and cold wakes, and the other rows from the CI run of the fourth cut. The datasheet's generated tables give the run of 2026-12-23 for every row. The datasheet, `doc/datasheet.rst`, gives every row with its source and the figures that no row limits.

| Figure | Limit | Worst | Corner | From | Bench |
|---|---|---|---|---|---|
| Ring frequency after the on-chip search, typical (function_typical) | 1.94 to 2.06 MHz | 2.003 MHz, code 23 | tt | extracted core, distribution and ring, RTL in d_cosim | system |
| Ring frequency after the on-chip search (function) | 1.94 to 2.06 MHz | 2.017 MHz | ss_cold (1.989 to 2.017 MHz over tt, ss_cold and ff_hot) | extracted core, distribution and ring, RTL in d_cosim | system |
| Calibrated ring frequency, one counted window at the model's code | 1.94 to 2.06 MHz | 2.040 MHz | tt | extracted core, distribution and ring | calibration |
| Model against transistors | at most 2% | 0.57% | tt | model and extracted blocks | calibration |
| Model's search over one trim step and the window phase (project rows) | 1.94 to 2.06 MHz | 1.979 to 2.031 MHz | ff_hot | model from block benches of the extracted blocks | calibration |
| Reset to done | at most 500 us | 468 us | every corner | model with the logic bench | calibration |
| Drift over 0, 35 and 70 C, code held, span (stretch) | within 5% | 2.52% | ss_cold (1.16% at tt and ff_hot) | extracted core, distribution and ring | calibration |
| Output current change over 0 to 70 C at code 100000 (reported) | none | +3.15% to +3.70% | every corner | extracted core and distribution | outtemp |
| Ring frequency change over 0 to 70 C at an ideal 250 nA (reported) | none | -4.41% to -0.05% | every corner | extracted distribution and ring | ringtemp |
| Phase margin of the CTAT branch's loop (project row) | at least 45 degrees | 75.9 degrees | ff_hot | schematic reference | ctatloop |
| Trim range below untrimmed | at least 25% | 46.0% | ss_cold | model from block benches of the extracted blocks | trim |
| Trim range above untrimmed | at least 25% | 40.8% | ss_cold | model from block benches of the extracted blocks | trim |
| Code steps that lower the frequency | 0 | 0 | every corner | model from block benches of the extracted blocks | trim |
| Enable to all outputs within 1%, codes 0 and 63, the slower of a cold wake and wakes after sleeps of 20 us, 1 ms and 100 ms | at most 20 us | 16.0 us | ss_cold, code 0 | extracted core and distribution | wake |
| Held wake after a sleep (project row held_wake, printed until the held bias is built) | at most 9 us | 16.0 us | ss_cold, code 0 | extracted core and distribution | wake |
| Highest output current at a wake over its final value (project row wake_peak, printed until the held bias is built) | at most 1.2 | 3.72 times | ff_hot, code 63 | extracted core and distribution | wake |
| Cold wake, vbp from VDDA (budget) | at most 18 us | 15.9 us | ss_cold, code 0 | extracted core and distribution | wake |
| Output-to-output mismatch, sigma | at most 3% | 1.84% | tt, 30 samples | extracted core and distribution | mismatch |
| Output change over 1.62 to 1.98 V, codes 0 and 63 | at most 4% | 1.77% | ss_cold | extracted core and distribution | supply |
| Quiescent current, ring off, codes 0 and 63 | at most 2 uA | 0.93 uA | tt | extracted blocks | quiescent |
| Powered-down analog current | at most 50 nA | 1.03 nA | ff_hot | extracted blocks | sleep |
| Retention register leakage (reported) | none | 0.94 nA | ff_hot | kit cells | sleep |
| Reference loop return ratio | at most -3 dB | -8.88 dB | ff_hot | schematic reference | loop |
| Start-up from 1 us and 10 ms ramps | at most 20 us | 14.0 us (1 us ramp) | ss_cold | extracted core and distribution | startup |
| Logic bench failures | 0 | 0 | RTL | RTL in Icarus | logic |
| Ring frequency after a track from a code loaded two steps below or above the search's (project row track_frequency) | 1.94 to 2.06 MHz | 2.024 MHz highest (1.983 MHz lowest) | ff_hot, from code 29 | extracted core, distribution and ring, RTL in d_cosim | track |
| Code at which that track ends less the deck's assumed search code (project row track_found_code) | -1 to 1 | -1 | | extracted core, distribution and ring, RTL in d_cosim | track |
| Model's tracks from every code and after moves between the ends of the supply and temperature ranges, fall-back searches included (project rows track_end_low and track_end_high) | 1.94 to 2.06 MHz | 1.956 to 2.031 MHz | tt | model from block benches of the extracted blocks | trackmodel |
| Most windows of a track from within two steps of the search's code (project row track_windows) | at most 4 | 4 | tt and ff_hot | model from block benches of the extracted blocks | trackmodel |
| Windows after a move over 0 to 70 C (reported) | none | 3 | ss_cold | model from block benches of the extracted blocks | trackmodel |
| Code 31 to 32 step sigma under mismatch (project row) | at most 0.21 LSB | 0.200 LSB | tt, 30 samples | extracted core | trimstep |
| Smallest bit-group step under mismatch (project row) | at least 0 LSB | 0.51 LSB | tt, 30 samples | extracted core | trimstep |
| Worst calibrated error on each sample's levels (project row) | at most 2.4% | 2.30% | tt, 30 samples | model on extracted-core levels | trimstep |
| Untrimmed frequency spread, sigma over mean (reported) | none | 3.1% | tt, 30 samples | extracted core, distribution and ring | untrimmed |
| Start-up injector after start and in sleep (reported) | none | 0.008 nA and 6e-5 nA | ff_hot | schematic reference | refstate |
| Core code steps that lower itrim (core_trim_monotonic) | 0 | 0 | every corner | extracted core | core (suntrim_core.toml) |
| Core area (reported) | none | 21,584 um2 (134.5 by 160.5 um) | layout | drawn core | suntrim_core.toml |
| Distribution output mismatch on the block alone, sigma (dist_output_mismatch) | at most 3% | 1.44% | tt, 30 samples | extracted distribution, ideal 250 nA | dist (suntrim_dist.toml) |
| Distribution mirror area (reported) | none | 4,204 um2 (84.3 by 49.9 um) | layout | drawn distribution mirror | suntrim_dist.toml |
| Ring steps that lower the frequency over 100 to 650 nA (ring_monotonic) | 0 | 0 | every corner | extracted ring, ideal current | ring (suntrim_ring.toml) |
| Ring area (reported) | none | 637 um2 (25.4 by 25.1 um) | layout | drawn ring | suntrim_ring.toml |
| Logic setup and hold slack, routing violations | at least 0 ns, 0 | 15.3 ns setup, 0.085 ns hold, 0 violations | slow and fast Liberty, 5% derate | routed logic, stock OpenROAD flow | flow |
| Count sigma of one window from reference noise (reported) | none | 0.032 counts, flip chance 1.29% at the threshold | ff_hot | estimate from .noise, extracted core and distribution | refnoise |
| Ring charge per cycle at codes 0 and 63 (reported) | none | 0.482 and 0.460 pC at tt; 0.629 and 0.572 pC at ff_hot | every corner | extracted core, distribution and ring | ringcharge |
| Ring frequency over 1.62 to 1.98 V, code held (reported) | none | 23% to 29% of its 1.8 V value | every corner | extracted core, distribution and ring | ringsupply |
| Highest output current from a 1 us ramp (reported) | none | 2.00 uA (6.1 times final) | ff_hot | extracted core and distribution | startup |

The worst calibrated error on each sample's levels is 2.30%, against 2.90% with the third cut's base of 26 units. The fourth cut narrowed the untrimmed frequency's spread from 4.9% to 3.1% (the ring's bias devices and the reference's diode and PTAT copy made of series and parallel units), which let the base rise to 34 units, so the lowest codes step 2.9% of the current instead of 3.8%. `doc/design_review.rst` gives each device group's share of the spread.

The drawn blocks are shown in `doc/suntrim_core.png`, `doc/suntrim_dist.png` and `doc/suntrim_ring.png`. Their DRC (KLayout and Magic), LVS and extraction pass in `signoff/suntrim_core.toml`, `suntrim_dist.toml` and `suntrim_ring.toml`, each with its own row on the block alone and a planted layout fault that LVS catches.

`make crossings` ran once outside CI at the six crossings of the specification's ranges (slow and cold at 1.98 V, fast and hot at 1.62 V, each with both passives, and the two corners with their passives swapped), on the fourth cut and the three drawn blocks (2026-12-23). Every row held there. The searches ended at codes 6 to 49, and the worst figures over the crossings were a calibrated frequency of 2.040 MHz, a drift of 2.76% over 0, 35 and 70 C, a wake of 16.4 us, a supply change of 1.81%, a start-up of 14.5 us, a loop return ratio of -8.82 dB and a powered-down current of 1.03 nA. Code 0 lies 13.8% below 2 MHz at the fastest crossing and code 63 19.2% above it at the slowest. The table is in `doc/design_review.rst`.

The control logic has four modes: the search from reset, a load of CODE_IN at the release of RST_N (LOAD high), a hold wake that keeps the code (TRACK low), and a track (TRACK high at an EN rise with DONE high) that refreshes the held code by counted windows, one step a window, and goes on as a search after four windows outside the band. The datasheet gives their pins and timing.

## Using it

Two commands are all the set-up that a fresh machine needs. Each creates the Python virtual environment with the pinned packages of `requirements.txt` on first use.

| Command | What it does |
|---|---|
| `make calibrate` | Runs the whole circuit at the typical corner (transistors with the RTL in ngspice's d_cosim) and prints the code found and the ring frequency. |
| `make check` | Builds the sizing tables, the co-simulated RTL and the layout, runs the measurement tests with pytest, then `signoff run` on each configuration in `signoff/`. This is the test command. |
| `make tables` | Sweeps nfet_01v8 and pfet_01v8 in ngspice and writes the gm/ID and delay tables under `build/tables/`. |
| `make ringstart` | Starts the ring from three travelling edges at each corner (outside CI). |
| `make extract` | Extracts the drawn core and distribution mirror with signoff and merges each group's parallel fingers into `build/extracted/suntrim_core.merged.spice` and `suntrim_dist.merged.spice`, the netlists that every bench simulates. The ring's extraction is small and signoff makes it in each run. |
| `make layout` | Draws suntrim_core, suntrim_dist and suntrim_ring with their gdstk scripts into `build/gds/`. `make layout-png` also renders their pictures into `doc/`. |
| `make flow` | Takes the control logic through the stock OpenROAD flow at `$FLOW_HOME` for sky130hd (slow and fast Liberty, 5% derate) under `build/flow/` and prints its slack and violations. |
| `make area` | Prints the gate area of each schematic block and the area of each drawn block. |
| `make datasheet` | Makes the tables and plots of `doc/datasheet.rst` from the last `signoff run signoff/suntrim.toml`. |
| `make crossings` | Runs the calibration, trim, wake, supply, loop, sleep and start-up benches at the six crossings of `crossings/suntrim_crossings.toml` and prints one table (outside CI). |
| `make shares` | Runs the untrimmed bench's 30 samples at tt, then each sample again with mismatch on one device group alone, and prints each group's share of the untrimmed frequency's spread (outside CI). |

The project needs these tools on the path: ngspice 45 with d_cosim, Icarus Verilog 13 (`iverilog`, `vvp`) for the logic bench, Verilator 5 with g++ for the logic that d_cosim runs in the whole-circuit bench (built by ngspice's `vlnggen` script), GNU make, Python 3.11 with `venv`, the sky130A PDK under `$PDK_ROOT`, Magic, Netgen and KLayout (which signoff runs for DRC, LVS and extraction of the drawn core), Yosys with OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME` for the logic's flow, and `signoff`, the sign-off command that judges every bench against the specification's limits. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One hand-written SPICE subcircuit a block: suntrim_bmref, suntrim_trim, suntrim_core (includes the two), suntrim_dist, suntrim_ring, and the analog top suntrim_analog |
| `layout/` | One gdstk script a drawn block (suntrim_core, suntrim_dist, suntrim_ring), the drawing primitives that they share, and the script that renders their pictures |
| `crossings/` | The configuration of the crossing corners, run by `make crossings` and never by CI |
| `rtl/` | Control logic in SystemVerilog (suntrim_ctrl) |
| `flow/` | The script, configuration and SDC that take the logic through the stock OpenROAD flow |
| `benches/` | ngspice decks and command benches of `signoff/suntrim.toml` |
| `scripts/` | Sizing tables, the calibration model, the noise estimate, the area report, the datasheet's tables and plots, and the waveform measurements |
| `signoff/` | The sign-off configurations (`suntrim.toml` for every row, and `suntrim_core.toml`, `suntrim_dist.toml` and `suntrim_ring.toml` for the drawn blocks), the locked limits and the pending list |
| `tests/` | pytest tests of the measurement scripts, the logic testbenches, planted faults and test decks |
| `doc/` | Datasheet with its plots, design review and design failures |
