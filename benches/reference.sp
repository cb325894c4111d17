* supply, PTAT reference from its own supply, trim pins
vsup vdd 0 {vdd}
vbench vbench 0 1.8
* the deck sets ref_temp to its temperature (yamfilt.bench and yamfilt.trim do it from the corner);
* a b-source on temper left newton iteration without an operating point at ss_cold
iref_bench vbench iref dc {20n*(ref_temp+273.15)/300.15}

* trim code, mid code unless a later .param sets the bits
.param trim_bit4=1 trim_bit3=0 trim_bit2=0 trim_bit1=0 trim_bit0=0
vt4 t4 0 {vdd*trim_bit4}
vt3 t3 0 {vdd*trim_bit3}
vt2 t2 0 {vdd*trim_bit2}
vt1 t1 0 {vdd*trim_bit1}
vt0 t0 0 {vdd*trim_bit0}
rt4 t4 trim4 10k
rt3 t3 trim3 10k
rt2 t2 trim2 10k
rt1 t1 trim1 10k
rt0 t0 trim0 10k
