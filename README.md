# jinzu

jinzu sizes and places analog blocks on IHP SG13G2. Its first design is `bbg`, a forward/reverse body bias generator for the isolated p-well of a small digital island. The generator runs from the island's own supply and drives the p-well from -0.400 V to +0.375 V in 25 mV steps, built from `sg13_lv_nmos`, `sg13_lv_pmos` and `cap_cmim` only. The architecture follows *A Forward/Reverse Body Bias Generator with Wide Supply-Range down to Threshold Voltage* (sections 2.1 to 2.3.5), with the changes described in `doc/`.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the device tables, writes the sizes of `jinzu size amp` into the schematics, generates the adder's schematic with `jinzu size adder`, and builds every layout and netlist from source, and the views |
| `make test` | runs pytest, builds the device tables, checks that the schematics hold the sizers' sizes, runs `jinzu check bbg` and `jinzu mismatch amp`, then `signoff run signoff/bbg.toml` whole |

Both need `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`. `.ci/run` installs what they need and calls `make test`.

## Tools the project needs

| Tool | Use |
|---|---|
| `signoff` | the sign-off of the generator: DRC, LVS, extraction, the specification over corners and mismatch, and the planted faults, configured in `signoff/bbg.toml` |
| KLayout | layout generators in `layout/` and the placer, run as `klayout -zz -r` with the kit's PCells |
| ngspice | benches in `benches/`, with the kit's models |
| Magic and Netgen | called by `signoff` for extraction and LVS |
| Python 3.11 with the `klayout` module, NumPy and pytest | the `jinzu` package and its tests |

Only a last line of `SIGNOFF PASS` from `signoff run` means that the generator is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints, and the generator is not signed off.

## The jinzu command

| Command | State |
|---|---|
| `jinzu place pair --pattern ABBA --dummies 2 --guard` | built |
| `jinzu place caps 16:15:29:35 --w 4.5u --l 4.5u --banks 2` | built: the common-centroid unit array of both adder banks, with odd C3 and CF counts too, its dummy ring and routing, and its Python interface for the adder's layout |
| `jinzu check bbg` | built: the placement check of matched pairs and capacitor arrays, the antenna check and the prediction score of gm; the score of sigma(Vos) is made by `jinzu mismatch amp` |
| `jinzu check voltages --raw FILE --deck FILE --netlist FILE` | built: the largest voltage across any two terminals of every MOS device and the largest junction forward bias over one transient run; the clock bench calls it after each run |
| `jinzu lut DEVICE --L A:B --corners LIST` | built: ngspice sweeps of one transistor stored as tables, and the lookup `jinzu.lut` |
| `jinzu size amp --spec specs/bbg.toml` | built: sizes the pair, load, sink path, output stage and bias of the amplifier from the tables, holding its rows at both supply ends and at two hot crossings, and writes them into the schematics |
| `jinzu mismatch amp --spec specs/bbg.toml` | built: sigma(Vos) of the amplifier predicted from device areas, the kit's mismatch parameters and the tables, each device's share, the offset at VPW, and a fixed-seed Monte Carlo that scores the prediction |
| `jinzu size adder --spec specs/bbg.toml` | built: chooses the adder's unit capacitor and counts against the span and error rows, sizes its switches from the tables for settling, leakage and charge injection, and generates its schematic |
| `jinzu size pump` | not built; exits with status 2 and has a row in `signoff/pending` |

## Repository

| Path | Contents |
|---|---|
| `jinzu/` | the Python package |
| `specs/bbg.toml` | sizing and placement inputs |
| `design/` | SPICE schematic of every cell |
| `layout/` | KLayout Python generators, one per cell |
| `benches/` | ngspice testbenches |
| `benches/study/` | runs outside CI: the stand-in for the rate, the crossing studies of the clock generator and of the amplifier, the speed and interpolation error of the device tables, the adder's reset and charge injection at its sized switches, and the adder loop study with stand-ins for the blocks not drawn yet |
| `signoff/` | `bbg.toml`, the specification `bbg.limits.toml` (a copy of the locked table, never edited) and `pending` |
| `views/` | symbol, LEF and Verilog-A model (not generated yet) |
| `doc/` | design notes, the design review table and studies, among them the transient settings, the crossing study and the device tables |
| `tests/` | pytest, `cases/`, `fixtures/` and `faults/` |
