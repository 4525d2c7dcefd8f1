# HODAC

HODAC (Heuristic Optimiser for Delta-sigma ADC Columns) sizes column-parallel switched-capacitor delta-sigma modulators for CMOS image sensors. It follows the three-step power optimisation of the reconfigurable biopotential ADC thesis (Chapter 3, Section 3.2) and proves each sizing on blocks drawn in IHP SG13G2 with 1.2 V core devices.

The optimiser reads one specification from a TOML case file. Step 1 sweeps the feedback and feed-forward single-loop topologies over the loop order N, the quantiser resolution B and the OSR. For each (N, B) the NTF is synthesised with pydsm at the infinity norm that the case gives, the overload level OL is found by simulation, and the SQNR at OL is predicted from the in-band integral of |NTF|^2. A combination is kept when that SQNR clears the SNDR target by 10 dB. Step 2 sizes the first sampling capacitor Cs1 of each kept combination as the largest of four bounds: kT/C noise of both clock phases at the overload level, DAC matching with first-order DWA, the case's minimum capacitor, and its smallest unit for each of the 2^B - 1 units. The later integrators follow from Cs1 by equation (18) of the thesis. Step 3 adds the power of each point (static OTA power for current-mirror, folded-cascode and class-AB OTAs, dynamic power, a comparator, flash or SAR quantiser and the DWA logic) and chooses the least, with its figure of merit.

The first block is `integrator1`, the first integrator of the column modulator (second order, feed-forward, 3-bit, fs = 20 MHz, OSR 32): a fully differential folded-cascode OTA with switched-capacitor CMFB, bottom-plate sampling and a DAC merged into 7 unit capacitors per side. Its first cut is sized from the calculation in `docs/integrator1.md`, drawn as xschem schematics and a Magic layout script in `design/integrator1/`, and signed off by `signoff` on the extracted netlist at tt, ss and ff.

## Running

Two commands do all set-up on a fresh Debian machine, as root. The first runs all three steps on the thesis HRLB case (`cases/hrlb.toml`) and prints the chosen point beside the published one (thesis Section 4.2.2, Table XII), the second runs the tests.

```
make optimise
make test
```

`make install` installs Debian's libopenblas-dev (pydsm builds a C extension against cblas) and creates `.venv` with Python 3.11 and the package. Another case runs with `make optimise CASE=path/to/case.toml` or `.venv/bin/hodac optimise CASE`, which runs all three steps (`--step 1` or `--step 2` stops earlier). Everything goes to `build/optimise/CASE/`, or to the folder given by `--out`: the kept combinations to `step1.csv`, every combination with the reason it was dropped to `step1_sweep.csv`, the capacitor bounds, the binding one, Cs1 and Cs,i to `step2.csv`, the power terms of every point to `step3.csv`, the breakdown of the choice and the full table to `step3.md`, total power against OSR to `power.png`, and the path and SHA-256 of the case file to `case.txt`. A run replaces the optimiser's outputs in its folder as a whole and leaves other files alone. It stops before computing when the folder can't be written, or when the folder holds the outputs of another case file (one of the same name in another folder, say) unless `--force` is given. The image-sensor column is `cases/column.toml`. A bad case file is rejected with the offending key and nothing is written, and an interrupted run (Ctrl-C, exit 130) leaves either the old outputs or the new ones whole.

The tests need ngspice 45 with its XSPICE code models on PATH, because the SQNR gate runs ideal behavioural modulators in ngspice. `make test` builds the device tables and the netlists first, so it also needs xschem and the IHP SG13G2 kit under `PDK_ROOT`. `make test-sndr` runs the short form of the sndr bench (integrator1's schematic in the closed loop at tt, 1152 periods, `docs/sndr.md`) through `signoff sim`, so it needs `signoff` too; `.ci/run` runs it beside `make test`.

The block is built from source with `make build`: `make netlists` netlists the schematics in `design/integrator1/` with xschem in batch, and `make layout` writes `build/integrator1/params.tcl` from `design/integrator1/params.toml`, runs `design/integrator1/layout.tcl` in Magic and writes `build/integrator1/integrator1.gds`. Both need xschem, Magic and the IHP SG13G2 kit under `PDK_ROOT`, which must be set. `make char` runs the OTA's open-loop characterisation of `docs/integrator1.md` at five corners. `make crossings` runs the sign-off benches at the four crossings of the supply and temperature ranges and with the column common mode 0.1 V off nominal (`signoff/integrator1-crossings.toml`), outside CI, and writes `docs/crossings.md`; its benches took 1532 s on 8 cores in the run behind that file, with `make build` before them. `make tables` (part of `make build`) runs `.venv/bin/hodac characterise`, which writes the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, ss and ff and -20 C, 27 C and 85 C to `build/devices/` in 20 to 30 s on 8 cores (`docs/devices.md`). `hodac.backend.devices` looks figures up in them.

`.venv/bin/hodac size cases/column.toml` sizes integrator1's OTA, CMFB and capacitors from the device tables for the case's `[target]`, `[operating]` and `[load]` tables and the rows of `signoff/integrator1.toml`, and writes `params.toml`, `sizing.md` and `sizing.csv` to `build/size/CASE/` (or `--out`) in about a minute. `.venv/bin/hodac predict PARAMS` prints the same model's predictions for any params file. `.venv/bin/hodac emit PARAMS` writes integrator1's schematics, symbols and bench decks for a params file into `design/integrator1/` (or `--out`), and `make emit` does so for `design/integrator1/params.toml`. Those views are committed, with every size as a plain value, and `tests/test_emit.py` fails when they differ from a fresh emission. The drawings themselves are the templates in `design/integrator1/templates/`. A template gives each size as a `tcleval` expression on a `params.tcl` value (`w="tcleval([set p_in_w]u)"`, `ng="tcleval($p_in_ng)"`), so it opens in xschem with `--tcl 'source build/integrator1/params.tcl'`, and a bench template gives each value as a placeholder (`@{operating.vcmo}`, `@{device.sw_top_n.w}`). A change to a drawing is made in its template and followed by `make emit`. A params file with a missing, unused or garbled value, or with another number of DAC slices than the template draws, is rejected with the key, and nothing is written. `python -m hodac.backend.otabench PARAMS --corner tt` runs the stability bench and an open-loop noise run on the schematic of a params file (`docs/sizing.md`).

matplotlib draws `power.png`, spicelib reads ngspice's raw files of the device tables and pandas holds the tables. ngspice runs as a subprocess.

## Sign-off

The project is signed off with `signoff`, a tool that must be on PATH (`make signoff` builds the block and runs `signoff run signoff/integrator1.toml`). Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every item not met and every part of the plan not built yet. signoff prints the stretch rows of the specification (block width, SNDR of 66 dB) as notes and fails no check on them, so each one missed is listed as a `hodac:stretch:` row, and `python -m hodac.backend.stretch signoff/integrator1.toml` fails when a missed stretch row has no such row or a met one still has it. It reads signoff's `report.json` and runs after it. `.ci/run` installs, builds the netlists, the layout and the device tables, runs the tests, the whole sign-off and the stretch check, and prints that list. The 4096-point sndr row takes hours a corner, so it runs in a second configuration, `make signoff-long` (`signoff/integrator1-long.toml`: every bench and fault of the CI configuration and the sndr bench), outside CI.

## Case files

| key | unit | meaning |
| --- | --- | --- |
| `spec.sndr` | dB | SNDR target |
| `spec.bandwidth` | Hz | signal band |
| `spec.supply`, `spec.reference` | V | supply, and the DAC reference as the differential full scale (not above supply) |
| `spec.swing` | % | integrator output swing as a share of the reference |
| `spec.temperature` | K or C | for kT/C |
| `spec.min_capacitor` | F | smallest sampling capacitor as a whole, for Cs1 and Cs,i |
| `spec.min_unit` | F | smallest unit capacitor, for each DAC unit of Cs1 and the quantiser's capacitors |
| `spec.gate_energy` | J | switching energy of a minimum gate |
| `spec.cap_matching` | %um | capacitor matching constant |
| `spec.cap_density` | F/m2 (fF/um2) | capacitance per area |
| `spec.min_length` | m | minimum gate length, for the comparator power |
| `spec.threshold` | V | threshold voltage, for the comparator power, below supply |
| `sweep.topologies` | | `feedback`, `feed-forward` |
| `sweep.order`, `sweep.bits`, `sweep.osr` | | inclusive ranges, OSR over the powers of two inside |
| `sweep.keep` | | optional: `formula` (the default, the thesis's SQNR formula at OL) or `simulated` (the simulated SQNR at OL), the figure that must clear SNDR + 10 dB |
| `[[ntf]]` | | `order`, `bits`, `hinf` and a written `reason`, one row per (N, B) |
| `[published]` | | optional: `source`, `topology`, `order`, `bits`, `osr` (a power of two), `cs1`, `power`, `fom` of a published design, printed beside the choice |

Quantities are strings with SI prefixes, for example `"50 fF"` or `"312.5 kHz"`. Every key but `sweep.keep` and `[published]` is required and an unknown key is an error. A byte-order mark at the start of the file is skipped.

## Documents

- `docs/optimiser.md`: the three steps, the HRLB proof, the SQNR and kT/C gates and their results.
- `docs/power-model.md`: the capacitor bounds of Step 2 and the power model of Step 3, with their derivations.
- `docs/hinf-study.md`: the study behind the infinity norms in `cases/hrlb.toml` (made by `docs/hinf_study.py`).
- `docs/crossings.md`: integrator1 at the crossings of the specification ranges (made by `make crossings`).
- `docs/sizing.md`: the tool's sizing of integrator1, its model and its predictions against the schematic and against the hand sizing's sign-off.
- `docs/devices.md`: the device tables of sg13_lv_nmos and sg13_lv_pmos, their lookup, plots and checks (plots made by `docs/devices_plots.py`).
- `docs/integrator1.md`: the first cut of integrator1, its hand sizing and its results.
- `docs/review.md`: the design-review findings and the test that covers each.
