.include cells/yamfilt.sp
.include cells/ladder.sp
.include benches/reference.sp

* yamfilt at mid code: 1 MOhm source, 2 pF loads
rsp sp inp 1meg
rsn sn inn 1meg
cloadp outp 0 2p
cloadn outn 0 2p
