jeldix_ifbuf alone: 650 MHz gain into 50 ohm, supply current and follower gm
* ---------------------------------------------------------------------------------------------
* ifbuf.sp: the IF buffer alone at 650 MHz
* ---------------------------------------------------------------------------------------------
* 200 ohm source through the core's Cc and R_bg, vbuf from a 50 uA diode

Vdd vdd 0 dc {vdd}
Vam vdd vddp dc 0
Ven enr 0 dc {vdd}
Ren enr en 1k

Iref vdd vbuf dc 50u
XMD vbuf vbuf 0 0 sg13_lv_nmos w=10u l=0.5u ng=5

Vsig sig 0 dc 0 ac 1
Rsig sig ifn 200
XCC ifb ifn cap_cmim w=115.47u l=115.47u
XRBG vdd ifb 0 rppd w=1u l=13.66u b=0

Xdut ifb vbuf en ifout vddp 0 jeldix_ifbuf

* 50 ohm load, Vret drives the output for the gm run
Rl ifout ret 50
Vret ret 0 dc 0 ac 0

.control
* An implausible operating point prints no figure
op
let ima = i(Vam)*1e3
let vsrc = v(xdut.src)
let ok_op = (ima gt 3)*(ima lt 12)*(vsrc gt 0.2)*(vsrc lt v(vdd) - 0.2)*(v(ifb) gt v(vdd) - 0.01)
set s_ima = $&ima
set s_vsrc = $&vsrc
set s_ok = $&ok_op

ac lin 1 650e6 650e6
let g_ifb = db(v(ifout)/v(ifb))
let g_ifn = db(v(ifout)/v(ifn))
set s_gifb = $&g_ifb
set s_gifn = $&g_ifn

* Follower gm: i_d = a v_g + b v_s, a = gm - jw Cgd. Two 20 MHz runs, input then output
* driven, give a and b
ac lin 1 20e6 20e6
let x = real(i(Vam))
set s_iar = $&x
let x = imag(i(Vam))
set s_iai = $&x
let x = real(v(ifb))
set s_vgar = $&x
let x = imag(v(ifb))
set s_vgai = $&x
let x = real(v(xdut.src))
set s_vsar = $&x
let x = imag(v(xdut.src))
set s_vsai = $&x
alter Vsig acmag = 0
alter Vret acmag = 1
ac lin 1 20e6 20e6
let ia = $s_iar + j($s_iai)
let vga = $s_vgar + j($s_vgai)
let vsa = $s_vsar + j($s_vsai)
let ib = i(Vam)
let vgb = v(ifb)
let vsb = v(xdut.src)
let a = (ia*vsb - ib*vsa)/(vga*vsb - vgb*vsa)
let gm = real(a)*1e3
set s_gm = $&gm

if $s_ok > 0
  echo "ifbuf_gain_db = $s_gifb"
  echo "ifbuf_gain_ifn_db = $s_gifn"
  echo "ifbuf_ma = $s_ima"
  echo "ifbuf_gm_ms = $s_gm"
else
  echo "ifbuf: implausible operating point (supply $s_ima mA, source $s_vsrc V): no figure"
end
.endc
.end
