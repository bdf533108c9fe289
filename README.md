# aberset

aberset is a Python library of SKY130 layout primitives and of the analog blocks built from them. Each primitive is a Jinja2 SPICE template and a Python generator that writes Magic Tcl, so the schematic and the layout of a cell come from one set of parameters and are rebuilt from source on every run. The first block is a power-on reset with brown-out detection for the 3.3 V I/O domain. Its detector is sized from a trip model, and the detector's cells (the 1:8 PNP array with its guard ring, the resistor array of R1 and R2, the matched PMOS pair and the NMOS mirror) are built and pass DRC, LVS and extraction in `signoff`, each with a bench and a row at every corner. So are the POR's MIM capacitors, the latch capacitor, C2 and the start-up timer's capacitor, built from the capacitor array. The block `por` is laid out whole from these cells and rows of single transistors, routed on metal3 and metal4 by the project's own lattice router, and every row of the specification is checked on its extracted netlist. The second block, `bandgap`, is a stand-alone bandgap reference for the same domain, built from the same primitives, laid out whole the same way and signed off on its extracted netlist. `make build` also writes a LEF abstract of each block to build/lef/, and the committed copies in lef/ are checked by `signoff`. What is not met or not built yet stands in signoff/pending.

## Set-up

On a fresh machine you need exactly two commands, run from the repository's root:

    make          # builds every view and signs off
    make test     # extracts the built cells and runs the unit tests

Each of them creates the Python environment in .venv on its first run and installs the project with Jinja2, the klayout module and pytest from PyPI.

`make` runs three steps, which you can also run alone:

| Target | What it does |
| --- | --- |
| `make build` | renders the netlists to build/spice/, writes the Magic Tcl to build/tcl/ and runs Magic in batch to build/mag/ and build/gds/ |
| `make check` | runs the PNP guard ring rule on every built cell that draws PNP units, as build/pnp_cells.txt lists them |
| `make signoff` | runs `signoff run signoff/por.toml` and `signoff run signoff/bandgap.toml`, and fails when either fails |

The detector's trip model and its sizing run in the same environment:

    .venv/bin/python -m aberset.por.trip     # trip at every corner, 1:4 trip, sigma by part, brown-out levels
    .venv/bin/python -m aberset.por.sizing   # chooses the detector's sizes and writes aberset/por/sizes.toml

The bandgap's model and sizing, and its dc and start-up benches at the corner crossings on the schematic:

    .venv/bin/python -m aberset.bandgap.model      # vref, drift, spread by part and current at every corner
    .venv/bin/python -m aberset.bandgap.sizing     # chooses the bandgap's sizes and writes aberset/bandgap/sizes.toml
    .venv/bin/python -m aberset.bandgap.benches    # writes the bandgap cells' bench decks from the sizes
    .venv/bin/python -m aberset.bandgap.crossings  # 32 crossings of process, temperature, passives and supply
    .venv/bin/python -m aberset.bandgap.floorplan  # draws doc/figures/bandgap_floorplan.png and prints the area by part

The floorplan picture with its area table, and the ramp and dip of the extracted block at the corner crossings, run in the same environment after `make build` (and `signoff extract signoff/por.toml por` for the second):

    .venv/bin/python -m aberset.por.floorplan    # draws doc/figures/por_floorplan.png and prints the area by part
    .venv/bin/python -m aberset.por.crossings    # 32 crossings of process, temperature, passives and supply

The characterisation study runs the longer benches on the extracted block through `signoff sim` and writes doc/study/study.csv and its plots. `-j` sets the cores (at most 8), and `--reuse` takes each call that an earlier study finished from the signoff.out in its run folder, so a study that was cut off goes on where it stopped. `--parts` runs only the parts it names (ramp, dip, fall, rising_dip, hold_mismatch, mismatch) and writes their CSV under a name of its own, so study.csv keeps the rest:

    .venv/bin/python -m aberset.por.study        # ramps, dip map, slow falls and sags, dips during power-up, hold samples, mismatch


The guide "Bandgap reference" describes the second block and its figures on the schematic, and "Bandgap layout" its floorplan and extracted figures. The POR datasheet in doc/ gives the block's figures over the corners and the study's, the guide "Trip model of the POR detector" explains the model and gives its figures, and "POR layout" the floorplan, the routing and the extracted figures. `make build` takes the detector's cells and its netlist from aberset/por/sizes.toml, so run `make build` again after the sizing. To draw the model's temperature curve, install the plot extra (`.venv/bin/pip install -e '.[plot]'`) and add `--plot FILE.png`.

## Tools

The project needs these tools on PATH. None of them is installed by the project.

| Tool | Used for | Where it comes from |
| --- | --- | --- |
| `signoff` | DRC, LVS, extraction, the specification, the committed netlists and the planted faults | the machine's sign-off command |
| Magic 8.3 | drawing every layout from the generated Tcl, and in `signoff` for extraction and DRC | the machine's EDA tools in /usr/local/bin |
| netgen 1.5 | LVS in `signoff` | the machine's EDA tools |
| KLayout 0.30 | the kit's DRC deck in `signoff`; the project's guard ring rule uses the klayout Python module from PyPI | the machine's EDA tools, and PyPI |
| ngspice 45 | the benches | the machine's EDA tools |

The process kit is the machine's sky130A under $PDK_ROOT (/opt/pdk). It is not served as a package, so the project reads it where it lies. Every Python package that the project imports is served by PyPI.

`signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending, which CI prints.

## Layout

| Path | Contents |
| --- | --- |
| aberset/primitives/ | one module for each primitive |
| aberset/templates/ | Jinja2 SPICE templates |
| aberset/rules/ | the project's KLayout rules |
| aberset/por/ | the POR block: trip model, sizing, schematic and top layout |
| aberset/bandgap/ | the bandgap reference: model, sizing, cells, schematic, top layout, floorplan and crossings |
| aberset/magic.py, aberset/route.py, aberset/build.py | Magic Tcl writer, lattice router, netlist and layout build |
| netlist/ | committed netlists, equal to the built ones |
| lef/ | committed LEF abstracts of the blocks, equal to the built ones |
| benches/ | ngspice benches that `signoff` runs on the extracted cells |
| signoff/ | por.toml, bandgap.toml, the locked por.limits.toml and bandgap.limits.toml, and the pending list |
| tests/ | unit tests, cases/ (own inputs), fixtures/ (taken from elsewhere), faults/ (planted bugs) |
| doc/ | user guide and design review |

GDS, extraction output, waveforms and logs are never committed. They are written under build/.
