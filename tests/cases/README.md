# Test cases

The tests' input files, one folder for each module or bench they serve. Files written by
`python3 tests/cases/make_cases.py` (from the project's root) are committed with it, and
`tests/test_cases.py` fails when one differs from what the script writes now (byte for byte,
except the values of a binary raw file, which may differ in their last bit between processors and
must agree to 1e-12 of each value); the others are written by hand.

| folder | contents | written by |
|---|---|---|
| `raw/` | raw files of known values (binary and ASCII), truncated and garbled copies, an empty one | make_cases.py |
| `raw/` | `rc.cir`, the RC deck that the raw reader's test runs in ngspice | hand |
| `post/` | the benches' records (comparator, calreset, band, gain, eoffset), one folder a case | make_cases.py |
| `noise/` | the held noise bench's raw files and gate currents, one folder a case | make_cases.py |
| `servo/` | the servo bench's operating point, .ac and .noise raw files | make_cases.py |
| `model/` | the model bench's text records (`record*.txt`) | make_cases.py |
| `model/` | small decks for the model bench's deck writers | hand |
| `netlists/` | a core's schematic in little, its extraction and the kit's inverter | hand |
| `netlists/` | `cells_schematic.spice` and `cells_extracted.spice`: the inverter with each core | make_cases.py |
| `calcheck/` | a top cell and a channel bench for the calibration cross-check | hand |
| `kit/` | a signoff header, a standard-cell library and a netlist for the kit helpers | hand |
| `fsmbench/` | FSM bench reports | hand |
| `outside/` | signoff's row verdicts for the crossings' record | hand |
| `plots/` | model parameters, values.csv, command logs, limits and two sign-off runs in little | hand |
| `trim/` | ngspice logs for the trim search's failure check | hand |
| `ac/` | ngspice's gate-current listing | hand |
