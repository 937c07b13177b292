wrdata cases: RC low-pass of 1 kOhm and 1 nF
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
ac dec 20 1k 10meg
let hmag = abs(v(out))
let gm_re = real(v(out))
let gm_im = imag(v(out))
wrdata wrdata_no_singlescale.txt gm_re gm_im
set wr_singlescale
set wr_vecnames
wrdata wrdata_rc_named.txt hmag
.endc
.end
