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

RESULTS_TABLE

## Using it

Two commands are all the set-up that a fresh machine needs. Each creates the Python virtual environment with the pinned packages of `requirements.txt` on first use.

| Command | What it does |
|---|---|
| `make calibrate` | Runs the whole circuit at the typical corner (transistors with the RTL in ngspice's d_cosim) and prints the code found and the ring frequency. |
| `make check` | Builds the sizing tables and the co-simulated RTL, runs the measurement tests with pytest, then `signoff run` on each configuration in `signoff/`. This is the test command. |
| `make tables` | Sweeps nfet_01v8 and pfet_01v8 in ngspice and writes the gm/ID and delay tables under `build/tables/`. |
| `make ringstart` | Starts the ring from three travelling edges at each corner (outside CI). |

The project needs these tools on the path: ngspice 45 with d_cosim, Icarus Verilog 13 (`iverilog`, `vvp`), GNU make, Python 3.11 with `venv`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every bench against the specification's limits. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One hand-written SPICE subcircuit a block: suntrim_bmref, suntrim_trim, suntrim_core (includes the two), suntrim_dist, suntrim_ring, and the analog top suntrim_analog |
| `rtl/` | Control logic in SystemVerilog (suntrim_ctrl) |
| `benches/` | ngspice decks and command benches of `signoff/suntrim.toml` |
| `scripts/` | Sizing tables, the calibration model and the waveform measurements |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement scripts, the logic testbenches, planted faults and test decks |
| `doc/` | Design review and design failures |
