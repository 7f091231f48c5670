* ---------------------------------------------------------------------------------------------
* bias.sp: replica gate bias and reference
* ---------------------------------------------------------------------------------------------
.subckt jeldix_bias iref en vgg1 vgg2 vbuf vbg vdd vss

* ---- settings ----
.param nrep  = 10      $ replica scale 1:N of one mixer cell; nfc/nrep must be a whole number
.param icell = 1.5m    $ rest current of one cell (py/biasmap.py --cell-ma 1.5)
.param vx    = 0.13    $ joint voltage, the bias map's ridge at 1.5 mA, tt
.param vlift = 10m     $ M2r gate lift over vgg2; at least 6 mV
.param nfc   = 20      $ fingers of the cell's M1 and M2
.param wf    = 2u      $ cell finger width
.param lc    = 0.13u   $ cell gate length
.param iin   = 50u     $ reference current sunk from iref

* ---- derived sizes ----
.param nfr  = {nfc/nrep}
.param nstr = {nfr}
.param irep = {icell/nrep}
.param istr = {irep*nstr/nfr}
.param wrx  = 1u            $ rppd 260 ohm/sq plus 35 ohm.um at each end
.param lrx  = {(vx/istr - 2*35e-6/wrx)*(wrx + 0.006e-6)/260}
.param wrl  = 4u            $ wide, so its ends stay a small part of a small R
.param lrl  = {(vlift/istr - 2*35e-6/wrl)*(wrl + 0.006e-6)/260}  $ at least 0.4 um
.param ipu  = 5u            $ one pMOS mirror finger
.param wpu  = 4u            $ Vsg 0.51-0.57 V at 5 uA, so Mp2 keeps 0.19 V at ss_cold
.param lp   = 1u            $ output resistance
.param npr  = 30            $ irep/ipu
.param nps  = 30            $ istr/ipu
.param npi  = 10            $ iin/ipu

* ---- enable decode ----
XI1n enb en  vss vss sg13_lv_nmos w=1u l=0.13u  $ drives about 40 fF of switch gates
XI1p enb en  vdd vdd sg13_lv_pmos w=2u l=0.13u  $ 2x for equal rise and fall
XI2n ena enb vss vss sg13_lv_nmos w=1u l=0.13u
XI2p ena enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XI3n vbg enb vss vss sg13_lv_nmos w=1u l=0.13u  $ 2-3 kohm, well under the core's 20 kohm feed
XI3p vbg enb vdd vdd sg13_lv_pmos w=2u l=0.13u

* ---- reference input ----
* TG1 carries the 50 uA; TG2 carries only Mref's gate current, so TG1's drop stays off v(iref).
* The nMOS switches stay at 0.13 um and TG1's pMOS at 0.18 um, where this kit leaks least.
XTn  iref ena ndr  vss sg13_lv_nmos w=6u l=0.13u ng=3  $ 0.17 V at ss_cold; three 2 um fingers
XTp  iref enb ndr  vdd sg13_lv_pmos w=8u l=0.18u ng=4  $ four 2 um fingers, one row with the rest
XSn  iref ena nref vss sg13_lv_nmos w=0.5u l=0.13u
XSp  iref enb nref vdd sg13_lv_pmos w=0.5u l=0.13u

* ---- reference diode and its copy, each under an equal cascode ----
XMrc ndr  nref xr  vss sg13_lv_nmos w=40u l=1u ng=20  $ low Vgs, so Mref keeps 0.18-0.29 V
XMref xr  nref vss vss sg13_lv_nmos w=6u  l=2u ng=6   $ v(iref) 0.60 V at ss_cold; 1 um fingers, ABBA
XMnc pref nref xn  vss sg13_lv_nmos w=40u l=1u ng=20
XMn1 xn   nref vss vss sg13_lv_nmos w=6u  l=2u ng=6   $ 1:1; copy error 0.5-1.5 % over corners
XPDr nref enb  vss vss sg13_lv_nmos w=1u l=0.13u      $ sleep: empties the mirror gates
XPDd ndr  enb  vss vss sg13_lv_nmos w=0.5u l=0.13u    $ sleep: holds TG1's far side at vss
XMpd pref pref vdd vdd sg13_lv_pmos w={wpu*npi} l={lp} ng={npi}
XPUp pref ena  vdd vdd sg13_lv_pmos w=1u l=0.13u      $ sleep: turns every pMOS source off

* ---- replica stack ----
XMp1 vgg1 pref vdd vdd sg13_lv_pmos w={wpu*npr} l={lp} ng={npr}  $ irep = icell/N
XM2r vgg1 vg2r jr  vss sg13_lv_nmos w={wf*nfr} l={lc} ng={nfr}   $ cell's M2, 1:N
XM1r jr   vgg1 vss vss sg13_lv_nmos w={wf*nfr} l={lc} ng={nfr}   $ cell's M1, 1:N, triode at Vx
* The end fingers of each replica row are dummies, tied to their outer strips, so that the
* replica's fingers see the same neighbours as the cell's.
XD1r vss vss vss vss sg13_lv_nmos w={2*wf} l={lc} ng=2
XD2r jr  jr  jr  vss sg13_lv_nmos w={2*wf} l={lc} ng=2

* ---- vgg2 string ----
XMp2 vg2r pref vdd vdd sg13_lv_pmos w={wpu*nps} l={lp} ng={nps}  $ istr
XRl  vg2r vgg2 vss rppd w={wrl} l={lrl} b=0          $ vlift/irep, 67 ohm
XM2d vgg2 vgg2 vxn vss sg13_lv_nmos w={wf*nstr} l={lc} ng={nstr}  $ M2's Vgs at the cell's density
XD2d vxn  vxn  vxn vss sg13_lv_nmos w={2*wf} l={lc} ng=2          $ M2d's end dummies
XRx  vxn  vss  vss rppd w={wrx} l={lrx} b=0          $ Vx/irep, 867 ohm

* ---- buffer bias ----
XMpb vbuf pref vdd vdd sg13_lv_pmos w={wpu*npi} l={lp} ng={npi}  $ iin, 1:1
XMb  vbuf vbuf vss vss sg13_lv_nmos w=10u l=0.5u ng=5            $ the buffer's sink is K of these
.ends jeldix_bias
