yamfilt startup bench
.include cells/yamfilt.sp
.include cells/ladder.sp

* supply, front-end common mode and trim levels ramp together in 1 ms
vsup vdd 0 pwl(0 0 1m {vdd})
vbench vbench 0 1.8
iref_bench vbench iref dc {20n*(ref_temp+273.15)/300.15}
vsp sp 0 pwl(0 0 1m {vdd/2})
vsn sn 0 pwl(0 0 1m {vdd/2})
rsp sp inp 1meg
rsn sn inn 1meg
cloadp outp 0 2p
cloadn outn 0 2p
.param trim_bit4=1 trim_bit3=0 trim_bit2=0 trim_bit1=0 trim_bit0=0
bt4 t4 0 v=v(vdd)*{trim_bit4}
bt3 t3 0 v=v(vdd)*{trim_bit3}
bt2 t2 0 v=v(vdd)*{trim_bit2}
bt1 t1 0 v=v(vdd)*{trim_bit1}
bt0 t0 0 v=v(vdd)*{trim_bit0}
rt4 t4 trim4 10k
rt3 t3 trim3 10k
rt2 t2 trim2 10k
rt1 t1 trim1 10k
rt0 t0 trim0 10k
xdut inp inn outp outn iref trim4 trim3 trim2 trim1 trim0 vcm vdd 0 yamfilt

.control
save outp outn vcm vdd
tran 20u 21m uic
let output_common = (v(outp)+v(outn))/2
meas tran output_cm find output_common at=21m
meas tran midrail find v(vcm) at=21m
meas tran supply find v(vdd) at=21m
let vocm_error_mv = 1000*(output_cm - midrail)
let vcm_error_mv = 1000*(midrail - supply/2)
echo "vocm_error_mv = $&vocm_error_mv"
echo "vcm_error_mv = $&vcm_error_mv"
.endc
.end
