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

Every figure below comes from `signoff run signoff/yamfilt.toml` on commit 472f796, the run that the pending list was written from. The filter benches simulate the drawn OTA from its extracted netlist (Magic's extraction with parallel fingers merged, every extracted capacitor kept) with the bias cell and the mid-rail as schematics, marked extracted; signoff's table calls these runs schematic because two of their three cells have no layout. Every row except power is judged at the trim code that the corner's own trim pass selects (code 17 at tt, 18 at ss_cold, 15 at ff_hot); power is at mid code. The full table, with the mismatch samples, is in build/signoff/yamfilt/spec/table.md after a run.

| figure | specification | tt (0.6 V, 27 C) | ss_cold (0.55 V, 0 C) | ff_hot (0.65 V, 70 C) | netlist |
| --- | --- | --- | --- | --- | --- |
| lowest gain, 1 Hz to 100 Hz | at least -1.5 dB | -0.15 dB | -0.15 dB | -1.07 dB | extracted |
| highest gain, 1 Hz to 100 Hz | at most 0.5 dB | 1.37 dB (missed) | 1.71 dB (missed) | 0.33 dB | extracted |
| 10 Hz gain less 450 Hz gain | at least 30 dB | 36.1 dB | 36.7 dB | 34.8 dB | extracted |
| output noise, 1 Hz to 150 Hz | at most 250 uV (180 uV stretch) | 192 uV (stretch missed) | 175 uV | 187 uV | extracted |
| THD at 500 mVpp out, 10 Hz | at most 1 % | 0.13 % | 0.18 % | 0.26 % (0.83 % at 0.55 V) | extracted |
| CMFB phase margin, ota1 to ota3 | at least 45 degrees | 114, 77, 119 | 114, 76, 119 | 117, 79, 119 | extracted |
| output common mode at 21 ms | within 20 mV | -1.9 mV | -10.4 mV | 8.0 mV | extracted |
| mid-rail less vdd/2 | within 10 mV (own row) | 0.0 mV | 0.1 mV | 0.0 mV | extracted |
| power | at most 0.45 uW | 0.354 uW | | | extracted |
| two-tone 10 Hz gain | -1.5 dB to 0.5 dB | -0.15 dB | -0.16 dB | -1.06 dB | extracted |
| two-tone 450 Hz rejection | at least 30 dB | 36.0 dB | 36.5 dB | 34.8 dB | extracted |
| trim code (cutoff at mid code, 0.6 V, 27 C) | 0 to 31 | 17 (147.9 Hz) | 18 (144.6 Hz) | 15 (151.5 Hz) | extracted |
| trimmed cutoff over 0.55 V to 0.65 V, 0 C to 70 C | 142.5 Hz to 157.5 Hz | 138.1 to 161.8 Hz (missed) | 137.2 to 158.9 Hz (missed) | 136.8 to 163.5 Hz (missed) | extracted |
| dynamic range at 1 % THD (stretch) | at least 60 dB | 62.0 dB | | | extracted |

The filter works at all three corners from Newton operating points, and the whole-filter function rows hold there. Two rows of the specification are missed at the corners. The passband peaks near 120 Hz by 1.4 dB to 1.7 dB, because the OTAs' mirrors put about 2.4 degrees of excess phase on gm at 150 Hz, which the ladder synthesis does not carry. The trimmed cutoff rises about 10 % from 0 C to 70 C and falls about 5 % from 0.55 V to 0.65 V, because the OTA's gate loop moves the pair's gate-to-well voltage, which sets gm/I in weak inversion. The bias cell gives ota1 1.26 times the DAC current, so that mid code falls near 150 Hz on the extracted OTA, and the trim codes sit at 15 to 18 at the corners and 15 to 19 over the mismatch seeds. Over the 10 mismatch seeds at tt the lowest passband gain spans -0.24 dB to -0.15 dB, the highest 0.58 dB to 1.90 dB, and the output common mode -23.8 mV to +15.6 mV. Over 20 seeds the trimmed cutoff spans 135.8 Hz to 163.0 Hz, from the same drift. On the extracted OTA the project's divider_dc_gain row reads 1.12 at tt with ib scale 0.35, against 1.05, from the capacitance of the bulk nodes and the pseudo-resistors' inner nodes to vss; a compensating shunt meets it but costs THD at ff_hot and 0.55 V. The failure notes in doc/failures.rst give the three attempts on each missed row and their causes, and signoff/pending lists every open row.

![differential response at tt](doc/response_tt.png)

The plot shows the ac bench at tt on the extracted OTA at its trim code against the ideal elliptic target, drawn by `PYTHONPATH=. python3 doc/plot_response.py build/sim/ac/spec/ac/tt/bench` (which generates doc/response_tt.png) from the `make sim` run on commit 472f796, whose figures equal the sign-off run's.

The OTA is drawn by layout/ota.py (klayout.db), 384 um by 651 um (0.250 mm2, reported, not bound). signoff/ota.toml holds it to Magic and KLayout DRC and netgen LVS, which pass, plants a layout fault, and runs the ota bench on its extracted netlist: gm1 is met at every corner. `make layout` draws the OTA, extracts it with `signoff extract` and merges its parallel fingers with layout/reduce.py (193 instances from 24253 fingers), the netlist that both configurations simulate. The extraction step runs with the configured netlist's entry emptied (`-D reduced=`), because signoff refuses to extract while that netlist does not exist yet.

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
| cells/ | one subcircuit a file: ota, bias, midrail, the top level yamfilt, and cells/ladder.sp generated by `make ladder` |
| benches/ | plain ngspice decks, one a figure group, sharing benches/fixture.sp |
| layout/ | the OTA drawing script, its picture script and the script that merges the extracted fingers |
| yamfilt/ | Python: measure (figures from wrdata files), ladder (synthesis), trim (the one-pass trim procedure), bench (a filter deck run at its corner's trim code) |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| doc/ | the review table, the design failures and the bias and mid-rail notes |
| tests/ | pytest cases, with inputs written by the project in tests/cases/ |

## Use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, the SKY130 PDK under $PDK_ROOT, Python 3.11 or later with numpy, scipy and pytest, and the klayout Python module that the machine's python3 carries. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that fails is on signoff/pending.

| command | what it does |
| --- | --- |
| `make sim` | simulates the filter at the typical corner, the ac, noise, thd and power benches side by side, and prints its main figures (2.7 minutes on 8 cores on the extracted OTA, measured on commit 472f796); it exits non-zero while a row at tt is missed. The two-tone function rows run in `make test` |
| `make layout` | draws the OTA into build/gds/ota.gds, extracts it and writes the merged netlist build/reduced/ota.spice |
| `make test` | runs pytest and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make ladder` | regenerates cells/ladder.sp from the ota bench's figures |
| `make review` | runs the ota bench at ss_cold and ff_hot |

`bash .ci/run` installs the Python packages and runs `make test` on a fresh clone. `.ci/run` on a clean clone of commit bda9170 with an empty HOME took 17 minutes (85 CPU-minutes) on an 8-core machine, passed 113 pytest cases, ended SIGNOFF PASS for signoff/ota.toml and SIGNOFF OPEN for signoff/yamfilt.toml, with both planted faults caught, and gave every figure of the table above, which comes from the sign-off run on 472f796. The filter benches on the extracted OTA are most of that time.

## Packages

numpy, scipy and pytest come from PyPI, and matplotlib from PyPI draws the response plot (doc/plot_response.py only).
