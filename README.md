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

Every figure below comes from one `signoff run signoff/suntrim.toml` (the run that `make check` and CI make), on the schematic netlists of the analog blocks; no block is drawn yet, so no figure comes from an extracted layout. The bench column names the bench of `signoff/suntrim.toml` that printed the figure. The run ends SIGNOFF OPEN: the rows still unmet and the parts not built yet are listed in `signoff/pending`.

| Figure | Limit | Worst | Corner | From | Bench |
|---|---|---|---|---|---|
| Ring frequency after the on-chip search, typical (function_typical) | 1.94 to 2.06 MHz | 2.000 MHz, code 100000 | tt | schematic with the RTL in d_cosim | system |
| Ring frequency after the on-chip search (function) | 1.94 to 2.06 MHz | 2.006 MHz (1.9998 at ff_hot) | ss_cold | schematic with the RTL in d_cosim | system |
| Calibrated ring frequency, one counted window at the model's code | 1.94 to 2.06 MHz | 2.006 MHz | ss_cold | schematic | calibration |
| Model against transistors | at most 2% | 0.26% | tt | model and schematic | calibration |
| Reset to done | at most 500 us | 468 us | every corner | model with the logic bench | calibration |
| Trim range below untrimmed | at least 25% | 32.3% | ss_cold | model from schematic block benches | trim |
| Trim range above untrimmed | at least 25% | 30.3% | ss_cold | model from schematic block benches | trim |
| Code steps that lower the frequency | 0 | 0 | every corner | model from schematic block benches | trim |
| Enable to all outputs within 1% | at most 20 us | 4.8 us | ss_cold | schematic | wake |
| Output-to-output mismatch, sigma | at most 3% | 1.48% | tt, 30 samples | schematic | mismatch |
| Output change over 1.62 to 1.98 V | at most 4% | 3.5% | ss_cold | schematic | supply |
| Quiescent current, ring off | at most 2 uA | 0.83 uA | tt | schematic | quiescent |
| Powered-down analog current | at most 50 nA | 1.4 nA | ff_hot | schematic | sleep |
| Retention register leakage (reported) | none | 0.94 nA | ff_hot | schematic | sleep |
| Reference loop return ratio | at most -3 dB | -9.1 dB | ss_cold | schematic | loop |
| Start-up from 1 us and 10 ms ramps | at most 20 us | 4.0 us (1 us ramp) | ss_cold | schematic | startup |
| Logic bench failures | 0 | 0 | RTL | RTL in Icarus | logic |
| Drift over 0 to 70 C, code held (stretch) | within 5% | 22% (unmet, stretch) | ss_cold | schematic | calibration |
| Code 31 to 32 step sigma under mismatch (project row) | at most 0.25 LSB | 0.77 LSB (unmet, pending) | tt, 30 samples | schematic | trimstep |
| Smallest major step under mismatch (project row) | at least 0 LSB | -0.39 LSB (unmet, pending) | tt, 30 samples | schematic | trimstep |
| Logic setup and hold slack, routing violations | at least 0 ns, 0 | not built (pending) |  |  | flow |
| Core area (reported) | none | not drawn yet |  |  | layout |

## Using it

Two commands are all the set-up that a fresh machine needs. Each creates the Python virtual environment with the pinned packages of `requirements.txt` on first use.

| Command | What it does |
|---|---|
| `make calibrate` | Runs the whole circuit at the typical corner (transistors with the RTL in ngspice's d_cosim) and prints the code found and the ring frequency. |
| `make check` | Builds the sizing tables, the co-simulated RTL and the layout, runs the measurement tests with pytest, then `signoff run` on each configuration in `signoff/`. This is the test command. |
| `make tables` | Sweeps nfet_01v8 and pfet_01v8 in ngspice and writes the gm/ID and delay tables under `build/tables/`. |
| `make ringstart` | Starts the ring from three travelling edges at each corner (outside CI). |
| `make layout` | Draws suntrim_core with the gdstk script and writes `build/gds/suntrim_core.gds`. `make layout-png` also renders `doc/suntrim_core.png`. |
| `make crossings` | Runs the calibration, trim, wake, supply, loop, sleep and start-up benches at the six crossings of `crossings/suntrim_crossings.toml` and prints one table (outside CI, about 50 minutes on 8 cores). |

The project needs these tools on the path: ngspice 45 with d_cosim, Icarus Verilog 13 (`iverilog`, `vvp`), GNU make, Python 3.11 with `venv`, the sky130A PDK under `$PDK_ROOT`, Magic, Netgen and KLayout (which signoff runs for DRC, LVS and extraction of the drawn core), and `signoff`, the sign-off command that judges every bench against the specification's limits. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One hand-written SPICE subcircuit a block: suntrim_bmref, suntrim_trim, suntrim_core (includes the two), suntrim_dist, suntrim_ring, and the analog top suntrim_analog |
| `layout/` | The gdstk script that draws suntrim_core, and the script that renders its picture |
| `crossings/` | The configuration of the crossing corners, run by `make crossings` and never by CI |
| `rtl/` | Control logic in SystemVerilog (suntrim_ctrl) |
| `benches/` | ngspice decks and command benches of `signoff/suntrim.toml` |
| `scripts/` | Sizing tables, the calibration model and the waveform measurements |
| `signoff/` | The sign-off configurations (`suntrim.toml` for every row, `suntrim_core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | pytest tests of the measurement scripts, the logic testbenches, planted faults and test decks |
| `doc/` | Design review and design failures |
