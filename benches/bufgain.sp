bufgain: jeldix_ifbuf alone, 650 MHz gain from ifb into 50 ohm
* ---------------------------------------------------------------------------------------------
* bufgain.sp: buffer gain into 50 ohm at 650 MHz
* ---------------------------------------------------------------------------------------------

* supply, enable, bias
Vdd  vdd   0     dc {vdd}
Vam  vdd   vddp  dc 0
Ven  enr   0     dc {vdd}
Ren  enr   en    1k
Iref vdd   vbuf  dc 50u
XMD  vbuf  vbuf  0  0  sg13_lv_nmos w=10u l=0.5u ng=5

* source: the IF node's 200 ohm through Cc (20 pF) and R_bg from vdd, as in benches/ifbuf.sp
Vsig sig   0     dc 0 ac 1
Rsig sig   ifn   200
XCC  ifb   ifn   cap_cmim w=115.47u l=115.47u
XRBG vdd   ifb   0  rppd w=1u l=13.66u b=0

Xdut ifb vbuf en ifout vddp 0 jeldix_ifbuf
Rl   ifout 0     50

.control
op
let ima = i(Vam)*1e3
let ok_op = (ima gt 3)*(ima lt 12)*(v(ifb) gt v(vdd) - 0.01)
set s_ima = $&ima
set s_ok = $&ok_op

ac lin 1 650e6 650e6
let gain = db(v(ifout)/v(ifb))
set s_gain = $&gain

* A buffer that draws no current or lost its gate bias prints no figure
if $s_ok > 0
  echo "bufgain_db = $s_gain"
  echo "bufgain_ma = $s_ima"
else
  echo "bufgain: implausible operating point (supply $s_ima mA): no figure"
end
.endc
.end
