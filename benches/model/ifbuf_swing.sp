* ifbuf_swing: the IF buffer's output swing against its input (model block bench; py/modelbench.py)
* ---------------------------------------------------------------------------------------------
* ifbuf_swing.sp: IF buffer output swing against input
* ---------------------------------------------------------------------------------------------
.param vin=0.05
Vdd vdd 0 dc {vdd}
Ven enr 0 dc {vdd}
Ren enr en 1k
Iref vdd vbuf dc 50u
XMD vbuf vbuf 0 0 sg13_lv_nmos w=10u l=0.5u ng=5
Bsig ifn 0 v = {vin} * min(time / 1n, 1) * sin(2 * pi * 650e6 * time)
XCC ifb ifn cap_cmim w=115.47u l=115.47u
XRBG vdd ifb 0 rppd w=1u l=13.66u b=0
Xdut ifb vbuf en ifout vdd 0 jeldix_ifbuf
Rl ifout 0 50
.save v(ifn) v(ifout)
.option method=trap reltol=1e-3
.tran 5p 30n 0 5p
.control
set wr_singlescale
set wr_vecnames
let n = 0
foreach v 0.02 0.2 0.3 0.4 0.5 0.6
  alterparam vin = $v
  reset
  run
  linearize v(ifn) v(ifout)
  let n = n + 1
  wrdata ifbuf_{$&n}.txt v(ifn) v(ifout)
  destroy all
end
.endc
.end
