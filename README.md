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

Every figure below is from the schematic, with every block as transistors and estimated well junctions and wire loads, made by `signoff run signoff/yamfilt.toml` in the clean-clone run of `.ci/run` on commit c56ff99. Every row except power is judged at the trim code that the corner's own trim pass selects (code 16 at tt, 18 at ss_cold, 14 at ff_hot); power is at mid code. The full table, with the mismatch samples, is in build/signoff/yamfilt/spec/table.md after a run.

| figure | specification | tt (0.6 V, 27 C) | ss_cold (0.55 V, 0 C) | ff_hot (0.65 V, 70 C) |
| --- | --- | --- | --- | --- |
| lowest gain, 1 Hz to 100 Hz | at least -1.5 dB | -0.16 dB | -0.15 dB | -1.20 dB |
| highest gain, 1 Hz to 100 Hz | at most 0.5 dB | 1.22 dB (missed) | 1.51 dB (missed) | -0.95 dB |
| 10 Hz gain less 450 Hz gain | at least 30 dB | 35.9 dB | 36.5 dB | 35.1 dB |
| output noise, 1 Hz to 150 Hz | at most 250 uV (180 uV stretch) | 179 uV | 163 uV | 176 uV |
| THD at 500 mVpp out, 10 Hz | at most 1 % | 0.17 % | 0.21 % | 0.78 % (1.49 % at 0.55 V, missed) |
| CMFB phase margin, ota1 to ota3 | at least 45 degrees | 117, 80, 120 | 117, 80, 120 | 123, 83, 122 |
| output common mode at 21 ms | within 20 mV | -2.0 mV | -13.1 mV | 14.5 mV |
| mid-rail less vdd/2 | within 10 mV (own row) | 0.0 mV | 0.1 mV | 0.0 mV |
| power | at most 0.45 uW | 0.252 uW | | |
| two-tone 10 Hz gain | -1.5 dB to 0.5 dB | -0.13 dB | -0.13 dB | -1.08 dB |
| two-tone 450 Hz rejection | at least 30 dB | 35.7 dB | 36.3 dB | 35.2 dB |
| trimmed cutoff over 0.55 V to 0.65 V, 0 C to 70 C | 142.5 Hz to 157.5 Hz | 136.4 to 157.8 Hz (missed) | 136.0 to 158.3 Hz (missed) | 137.5 to 157.1 Hz (missed) |
| dynamic range at 1 % THD (stretch) | at least 60 dB | 62.5 dB | | |

The filter works at all three corners from Newton operating points, and the whole-filter function rows hold there. Three rows are missed. The passband peaks near 120 Hz by 1.2 dB to 1.5 dB, because the OTAs' mirrors put 2.4 degrees of excess phase on gm at 150 Hz, which the ladder synthesis does not carry. The trimmed cutoff rises about 10 % from 0 C to 70 C and falls about 5 % from 0.55 V to 0.65 V, because the OTA's gate loop holds the pair's drain-source voltage and not its source-to-well bias. THD at ff_hot and 0.55 V is 1.49 %. Over the 10 mismatch seeds at tt the lowest passband gain spans -0.38 dB to -0.17 dB and the highest 0.26 dB to 2.08 dB, and the output common mode -17 mV to +24 mV. Over 20 seeds the trimmed cutoff spans 135.9 Hz to 162.6 Hz. The failure notes in doc/failures.rst give the attempts and causes, and signoff/pending lists every open row.

![differential response at tt](doc/response_tt.png)

The plot shows the schematic ac bench at tt and its trim code from the same run against the ideal elliptic target, drawn by `PYTHONPATH=. python3 doc/plot_response.py` (which generates doc/response_tt.png).

The OTA is drawn by layout/ota.py (klayout.db), 384 um by 651 um (0.250 mm2, reported, not bound). signoff/ota.toml holds it to Magic and KLayout DRC and netgen LVS, which pass in the same run, and plants a layout fault. The ota bench and the filter benches simulate Magic's netlist of the drawing with its parallel fingers merged by layout/reduce.py (129 instances from 7029 fingers, every extracted capacitor kept), in which the OTA's wells appear as capacitance. The bias cell and the mid-rail are simulated as schematics.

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
| `make sim` | simulates the filter at the typical corner, five benches side by side, and prints its main figures (about 2 minutes on 8 cores); it exits non-zero while a row at tt is missed |
| `make layout` | draws the OTA into build/gds/ota.gds, extracts it and writes the merged netlist build/reduced/ota.spice |
| `make test` | runs pytest and `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make ladder` | regenerates cells/ladder.sp from the ota bench's figures |
| `make review` | runs the ota bench at ss_cold and ff_hot |

`bash .ci/run` installs the Python packages and runs `make test` on a fresh clone. `.ci/run` on a clean clone of commit c56ff99 with an empty HOME took 12 minutes (55 CPU-minutes) on an 8-core machine, passed 109 pytest cases and ended SIGNOFF OPEN for both configurations, with both planted faults caught.

## Packages

numpy, scipy and pytest come from PyPI, and matplotlib from PyPI draws the response plot (doc/plot_response.py only).
