* ifbuf_swing: the IF buffer's output swing against its input (model block bench; py/modelbench.py)
* The set-up of benches/ifbuf.sp: jeldix_ifbuf alone, its gate fed from the IF node through
* Cc = 20 pF (cap_cmim) with R_bg = 3.6 kohm (rppd) from vdd, vbuf from the bias contract's diode
* (sg13_lv_nmos w=10u l=0.5u ng=5) carrying 50 uA, en high through 1 kohm, 50 ohm load. A 650 MHz
* tone of peak vin at the IF node, ramped on over 1 ns as cg's sources are; 10 ns settle and a
* 20 ns record on 50 MHz bins, as cg's. One run for each vin in the list; each writes
* ifbuf_N.txt (v(ifn), v(ifout), linearized at 5 ps) for py/modelbench.py, which reads the
* fundamental's compression against the first (smallest) run from the points that fall by
* 0.05 dB or more. No run at 0.1 V: there the gain fell 0.012-0.020 dB at the five corners, so it
* fed no figure (one run fewer for CI time).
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
