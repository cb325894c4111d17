# yamfilt

yamfilt is a 0.6 V, 150 Hz fully differential third-order elliptic gm-C low-pass hard macro in SKY130, the anti-alias filter of the ECG channel of a wearable patch chip. It simulates a doubly terminated LC ladder with three identical multiple-input OTAs. Each OTA drives the bulks of a pfet_01v8 pair through a three-input 2:1:1 MIM summing divider held at DC by pseudo-resistors, with triode degeneration, self-cascode mirrors and a differential-difference-pair CMFB. A 5-bit current DAC on trim[4:0] scales a 20 nA PTAT reference by ±30 % to trim the cutoff, and every device in the bias cell that sets a current has its drain held at the level of the device that it copies, so the OTA currents follow the reference over supply and temperature.

```
 inp,inn --1 MOhm--+----------------+-------------------+
                   | +in            | +in               | -in
                   v                v                   v
               +------+   v1    +------+   vL       +------+   v3
               | ota1 |---+---->| ota2 |---+------->| ota3 |---+----> outp,outn (2 pF)
               +------+   |     +------+   |        +------+   |
                 ^  ^     C1      ^        CL         ^        C3
                 |  +-- -v1       +-- -v3             +-- -v3
                 +----- -vL <-------------- vL
                          C2 from v1 to v3, on each side

 iref 20 nA PTAT --> bias (5-bit DAC, trim[4:0]) --> ib1, ib2, ib3
 vdd, vss --> midrail (pfet_01v8_lvt diodes) --> vcm, reference of each CMFB loop
```

## Results

doc/datasheet.md is the reference for the macro, with every row at every corner and its margin, the trim procedure and yield, the model, the noise and THD curves and the ECG figure. Every figure below comes from `signoff run signoff/yamfilt.toml` on commit 48a1b2e, the run that the datasheet's table and the pending list were written from (SIGNOFF OPEN); every figure of the tables below but the noise and the dynamic range reads as in the earlier sign-off run on 2f27ccf, and every one but those and the model's as in the run on 541709e. The filter benches simulate the drawn OTA from its extracted netlist (Magic's extraction with parallel fingers merged, every extracted capacitor kept, its wells' area term taken out) with the junctions of its drawn wells from cells/ota_wells.sp beside each OTA, and the bias cell and the mid-rail as schematics, marked extracted; signoff's table calls these runs schematic because two of their three cells have no layout. Every row except power is judged at the trim code that the corner's own trim pass selects (code 16 at tt, 18 at ss_cold, 14 at ff_hot); power is at mid code. The full table, with the mismatch samples, is in build/signoff/yamfilt/spec/table.md after a run.

| figure | specification | tt (0.6 V, 27 C) | ss_cold (0.55 V, 0 C) | ff_hot (0.65 V, 70 C) | netlist |
| --- | --- | --- | --- | --- | --- |
| lowest gain, 1 Hz to 100 Hz | at least -1.5 dB | -0.21 dB | -0.19 dB | -1.14 dB | extracted |
| highest gain, 1 Hz to 100 Hz | at most 0.5 dB | 1.12 dB (missed) | 1.48 dB (missed) | -0.52 dB | extracted |
| 10 Hz gain less 450 Hz gain | at least 30 dB | 35.3 dB | 36.2 dB | 34.0 dB | extracted |
| output noise, 1 Hz to 150 Hz | at most 250 uV (180 uV stretch) | 181.9 uV (stretch missed) | 166.4 uV | 178.8 uV | extracted |
| THD at 500 mVpp out, 10 Hz | at most 1 % | 0.11 % | 0.18 % | 0.28 % (0.90 % at 0.55 V) | extracted |
| CMFB phase margin, ota1 to ota3 | at least 45 degrees | 110, 76, 117 | 110, 75, 117 | 114, 78, 118 | extracted |
| output common mode at 21 ms | within 20 mV | -1.9 mV | -10.5 mV | 8.5 mV | extracted |
| mid-rail less vdd/2 | within 10 mV (own row) | 0.0 mV | 0.2 mV | 0.0 mV | extracted |
| power | at most 0.45 uW | 0.349 uW | | | extracted |
| two-tone 10 Hz gain | -1.5 dB to 0.5 dB | -0.15 dB | -0.16 dB | -1.12 dB | extracted |
| two-tone 450 Hz rejection | at least 30 dB | 35.3 dB | 36.1 dB | 33.9 dB | extracted |
| trim code (cutoff at mid code, 0.6 V, 27 C) | 0 to 31 | 16 (150.5 Hz) | 18 (145.0 Hz) | 14 (156.7 Hz) | extracted |
| trimmed cutoff over 0.55 V to 0.65 V, 0 C to 70 C | 142.5 Hz to 157.5 Hz | 138.3 to 160.2 Hz (missed) | 137.9 to 158.8 Hz (missed) | 139.2 to 161.8 Hz (missed) | extracted |
| dynamic range at 1 % THD (stretch) | at least 60 dB | 62.6 dB | | | extracted |
| model's cutoff against the filter's, at the trimmed code | within 3 % | +0.17 % | +0.64 % | -0.50 % | model against extracted |

The OTA's own rows (ota bench, extracted with its drawn wells, ib scale 0.35, 1 and 1.25, same run):

| figure | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| well junction on the bulk node beyond the extracted area term | at most 1 pF | 0.057 pF | 0.093 pF | 0.020 pF |
| well junction on the worst divider input port | at most 0.5 pF | 0.022 pF | 0.032 pF | 0.013 pF |
| bulk nodes less vcm | within 10 mV | -0.7 to 0.3 mV | 2.9 to 9.5 mV | -1.9 to -1.7 mV |
| divider at 150 Hz over 10 Hz | 0.98 to 1.02 | 0.998 | 1.000 | 0.953 to 0.956 (missed) |
| divider phase at 150 Hz less 10 Hz | within 1 degree | 0.11 to 0.20 | -0.01 to 0.01 | -0.94 to -0.89 |
| divider near DC over 10 Hz | 0.75 to 1.05 | 1.026 to 1.051 (missed at 0.35) | 0.827 to 0.977 | 1.001 |
| gate loop phase margin | at least 45 degrees | 78.9 to 79.7 | 78.9 to 79.6 | 79.6 to 80.2 |
| gate loop overshoot | at most 23 % | 0 % | 0 % | 0.03 % at most |
| gm1 at 10 Hz, ib scale 1 (phase at 150 Hz) | | 26.9 nS (-2.9 degrees) | 27.8 nS (-2.9 degrees) | 27.9 nS (-4.1 degrees) |

The filter works at all three corners from Newton operating points, and the whole-filter function rows hold there. Two rows of the specification are missed at the corners, and the noise stretch goal at tt by 1.9 uV. The passband peaks near 120 Hz by 1.1 dB to 1.5 dB, because the OTAs' mirrors put about 3 degrees of excess phase on gm at 150 Hz, which the ladder synthesis does not carry. The trimmed cutoff rises about 10 % from 0 C to 70 C and falls about 5 % from 0.55 V to 0.65 V, because the OTA's gate loop moves the pair's gate-to-well voltage, which sets gm/I in weak inversion. The ladder was synthesised for the OTA's loads with its drawn wells, and the bias cell gives ota1 1.26 times the DAC current, so that mid code falls at 150.5 Hz at tt; the trim codes sit at 14 to 18 at the corners and 15 to 17 over the mismatch seeds. Over the 10 mismatch seeds at tt the lowest passband gain spans -0.32 dB to -0.17 dB, the highest 0.61 dB to 1.68 dB, and the output common mode -16.3 mV to +8.8 mV. Over 20 seeds the trimmed cutoff spans 136.4 Hz to 161.5 Hz, from the same drift. At ff_hot the pseudo-resistors conduct enough that the divider leaves a 4.5 % shelf between 10 Hz and 150 Hz; a shunt that removes it costs THD at 0.55 V. divider_dc_gain reads 1.051 at tt with ib scale 0.35. At sf, 0.55 V, 0 C the OTA leaves its range and the filter has no operating point, and at fs the trimmed cutoff spans 139.4 Hz to 172.7 Hz (crossings in doc/design_review.rst). The failure notes in doc/failures.rst give the three attempts on each missed row and their causes, and signoff/pending lists every open row.

The model, rebuilt from block simulations of each OTA, the bias cell, the mid-rail and the ladder capacitors at the corner, picks the same trim code as the transistors at every corner. Its trim yield over 500 mismatch draws is 0 % (`make yield`, doc/yield.txt), set by the same drift over supply and temperature, and it suppresses a 3 mV, 300 Hz interferer on a synthetic ECG by 30.0 dB with a QRS error of -2.0 % (`make ecg`, doc/ecg.txt).

![differential response before and after trim](doc/response.png)

The plot shows the trim bench's ac runs at each corner's own supply and temperature, at mid code and at the trimmed code, against the ideal elliptic target, on the extracted OTA, drawn by `make plots` (doc/plots.py, which generates it) from the sign-off run on 2f27ccf.

The OTA is drawn by layout/ota.py (klayout.db), 383.5 um by 479.1 um (0.184 mm2, reported, not bound), with one compact n-well for each well net: the pseudo-resistor chains are folded stacks inside the wells of the bulk nodes and the divider input ports. signoff/ota.toml holds it to Magic and KLayout DRC and netgen LVS, which pass, plants a layout fault, and runs the ota bench on its extracted netlist: gm1 is met at every corner (SIGNOFF PASS on 541709e and on 2f27ccf). `make layout` draws the OTA, writes the junctions that the extraction leaves out of its wells (edge capacitance and the leakage of area and edge, one ps2nw diode for each well net) into cells/ota_wells.sp, extracts it with `signoff extract`, and merges its parallel fingers with layout/reduce.py (193 instances from 24253 fingers), which also takes Magic's well area term out of each net's capacitance so that it is not counted twice; that netlist and the wells file are what both configurations simulate. The extraction step runs with the configured netlist's entry emptied (`-D reduced=`), because signoff refuses to extract while that netlist does not exist yet.

![drawn ota](doc/ota_layout.png)

The picture is made from build/gds/ota.gds by `klayout -zz -r layout/ota_png.py`.

## Pins

| pin | direction | description |
| --- | --- | --- |
| vdd, vss | supply | 0.55 V to 0.65 V |
| inp, inn | input | differential input, common mode vdd/2 |
| outp, outn | output | differential output, common mode held at vcm, 2 pF load each |
| iref | input | 20 nA at 27 C, proportional to absolute temperature, sunk by the macro |
| trim4 to trim0 | input | static trim code at vdd or vss, 16 is mid code |
| vcm | output | mid-rail |

## Layout of the project

| path | contents |
| --- | --- |
| cells/ | one subcircuit a file: ota, bias, midrail, the top level yamfilt, cells/ladder.sp generated by `make ladder`, cells/ota_wells.sp (the junctions of the OTA's drawn wells) generated by `make layout`, and the well diode with its corner multipliers |
| benches/ | plain ngspice decks, one a figure group, sharing benches/fixture.sp and benches/reference.sp: the ota bench (gain, range, divider, wells), the gate loop, bias and mid-rail benches, the filter benches (ac, noise, thd, tones, cmfb, power, startup, range) and the model's block deck (benches/blocks.sp) |
| layout/ | the OTA drawing script (which also writes the wells file), its picture script and the script that merges the extracted fingers and takes Magic's well area term out |
| yamfilt/ | Python: measure (figures from wrdata files), ladder (synthesis and the node equations), trim (the one-pass trim procedure), bench (a filter deck run at its corner's trim code), model (the ladder rebuilt from block simulations, and the model bench), trim_yield (trim yield over mismatch draws of the model), ecg (a synthetic ECG through the model) |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| doc/ | the datasheet, the review table, the design failures, the bias and mid-rail notes, the yield and ECG records, and the scripts that draw the plots and the datasheet's table |
| tests/ | pytest cases, with inputs written by the project in tests/cases/ |

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, the SKY130 PDK under $PDK_ROOT, Python 3.11 or later with numpy, scipy and pytest, and the klayout Python module that the machine's python3 carries. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that fails is on signoff/pending.

| command | what it does |
| --- | --- |
| `make sim` | draws and extracts the OTA (`make layout`), then simulates the filter at the typical corner, the ac, noise, thd and power benches side by side, and prints their main figures (3.8 minutes on 8 cores in a fresh clone of commit a48f5fe, layout included); it exits non-zero while a row at tt is missed, as passband_high is. The two-tone function rows run in `make test` |
| `make layout` | draws the OTA into build/gds/ota.gds, writes cells/ota_wells.sp from its well boxes, extracts it and writes the merged netlist build/reduced/ota.spice; `make sim` and `make test` run it first |
| `make test` | runs pytest and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make ladder` | regenerates cells/ladder.sp from the ota bench's figures |
| `make review` | runs the ota bench at ss_cold and ff_hot |
| `make yield` | runs the model bench at tt on 20 mismatch samples, then the trim yield over 500 draws of the model, into doc/yield.txt |
| `make ecg` | runs the model bench at tt, then the synthetic ECG through the model at its trimmed code, into doc/ecg.txt and doc/ecg.png |
| `make plots` | draws doc/response.png, doc/noise.png and doc/thd.png and writes the datasheet's characteristics table, from the last sign-off run in build/signoff/yamfilt |

`bash .ci/run` installs the Python packages and runs `make test` on a fresh clone. `.ci/run` on a clean clone of commit a52e6db with an empty HOME took 44 minutes on an 8-core machine, passed 154 pytest cases, ended SIGNOFF PASS for signoff/ota.toml and SIGNOFF OPEN for signoff/yamfilt.toml, with all three planted faults caught and model_fc met at every corner, and its figures (spec/values.csv) are identical to those of the sign-off run on 48a1b2e that the tables above and the datasheet's table come from. The filter benches on the extracted OTA are most of that time.

## Packages

numpy, scipy and pytest come from PyPI. matplotlib, also from PyPI, is needed only to draw the plots (`make plots` and the plot of `make ecg`, with `PYTHON` naming an interpreter that has it), and CI does not install it.
