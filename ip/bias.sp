* jeldix_bias: reference input, enable decode, replica gate bias (vgg1, vgg2) and buffer bias
* (vbuf, vbg) of the Jeldix mixer.
*
* Ports: iref  50 uA reference, sunk from the pin (the source is a pMOS mirror with real
*              compliance: the pin sits at one nMOS Vgs, 0.51-0.63 V over corners)
*        en    vdd = on, 0 = sleep (static CMOS input, decoded here by inverters)
*        vgg1  RF gate-line bias (M1 gates, through the core's rppd feed; no DC load)
*        vgg2  LO gate-line bias (M2 gates, likewise)
*        vbuf  gate of the IF buffer's nMOS sink: diode w=10u l=0.5u ng=5 carrying the
*              50 uA reference 1:1; the sink is K x this device (same l and finger)
*        vbg   IF buffer gate bias, fed through the core's ~20 kohm rppd: vdd on, vss in sleep
*
* Structure
*  - Reference: iref -> transmission gate TG1 (nMOS + pMOS) -> cascode Mrc -> diode Mref.
*    Mref's gate is taken from the pin side through a second, current-free transmission
*    gate TG2, so TG1's drop does not add to v(iref). Mref and its copy Mn1 sit under equal
*    cascodes (Mrc, Mnc, gates on the reference node), so both see nearly the same Vds and
*    the copy moves little with the supply (0.5-1.5%). Mn1 feeds the pMOS diode Mpd,
*    whose copies source the replica, vgg2-string and vbuf currents.
*  - Replica (no amplifier): irep = icell/N is injected into the drain of M2r, stacked on M1r;
*    that drain is M1r's gate and is vgg1. M2r's gate sits vlift above vgg2, so M1r's drain
*    (jr) settles at vgg2 + vlift - Vgs2(irep) ~ Vx and M1r carries irep in triode at Vds1:
*    vgg1 is the gate voltage at which the cell's M1 carries icell at Vx.
*  - vgg2 string: a diode-connected M2-type device carrying irep over an rppd dropping Vx,
*    so vgg2 = Vgs2(irep at the cell's density) + Vx. The same irep first crosses the small
*    rppd Rl, which gives M2r's gate its lift vlift. vlift offsets the drain-induced shift
*    of M2's Vgs: M2r's drain is vgg1 (0.61-0.76 V), the cell's M2 drain is near 0.95 V, so
*    the cell's joint would otherwise sit about 10 mV above the replica's (+2.7% current).
*  - Sleep (en low): TG1 and TG2 open, nref and ndr pulled to vss (mirror gates emptied),
*    pref pulled to vdd (all pMOS sources off), vbg = 0. vgg1 and vgg2 are pulled to vss by the
*    core's enable switches and vbuf by the buffer's, one pull-down a net.
*
* Schematic figures (ngspice 45):
*   whole mixer at tt 1.2 V 25 C (.op of benches/ifnode.sp's circuit, icell 1.5 mA, vx 0.13 V):
*   vgg1 0.723 V, vgg2 0.805 V, vbuf 0.400 V, cells' joints 0.135 V, v(iref) 0.566 V;
*   block alone with the core's loads, at the first setting (icell 1.2 mA, vx 0.15 V): I(vdd)
*   0.343 mA, a 40u/40u cell with its drain at 0.95 V carries 1.222 mA, joint 0.153 V; sleep at
*   ff_hot (1.32 V, 105 C): 0.17 uA from vdd, 0.06 uA into iref.
*
* Mismatch (tt, fixed seeds; benches/rest.sp prints each cell's rest current, the DC current of
* its Lp2; `signoff sim signoff/jeldix.toml rest --corner tt --samples 8`, make mismatch):
*   extracted core (signoff simulates its RF devices finger by finger): the cell-current
*   sigma over 8 samples is 3.80 %, 3.56 % and 3.60 % of the 1.5 mA for cells 1, 2 and 3, and
*   3.60 % for the mean of the three (-2.4 % to +6.2 %); the cells differ by 0.8-2.1 % within a
*   sample and vgg1's sigma is 9.2 mV, so the spread is the replica's and its mirrors', not the
*   cells' own. Its effect on conversion gain at 7 GHz over the same 8 samples (`signoff sim
*   signoff/jeldix.toml cg --corner tt --at frf=7e9 --samples 8`): 6.75 to 7.51 dB, sigma
*   0.31 dB, 9.7 dB over the -3 dB row; supply power 13.0-14.2 mW.
*   schematic core (before the core was drawn): 3.58 %, 4.66 %, 3.92 %, and 3.96 % for the mean
*   over 8 samples (3.28 % over 20); cg 6.95 to 7.48 dB, sigma 0.18 dB.
.subckt jeldix_bias iref en vgg1 vgg2 vbuf vbg vdd vss
* ---- tuning parameters (set from the bias map and the cell's final sizes) ----
.param nrep  = 10      $ replica scale 1:N of one mixer cell; nfc/nrep must be a whole number
.param icell = 1.5m    $ rest current of one cell (py/biasmap.py --cell-ma 1.5)
.param vx    = 0.13    $ joint voltage Vx = M1's Vds1: the bias map's ridge at 1.5 mA, tt
.param vlift = 10m     $ M2r gate lift over vgg2 (M2 drain-voltage offset, see above); >= 6 mV
.param nfc   = 20      $ fingers of the cell's M1, and of its M2
.param wf    = 2u      $ cell unit finger width (M1 and M2)
.param lc    = 0.13u   $ cell gate length
.param iin   = 50u     $ reference current sunk from iref
* ---- derived sizes ----
.param nfr  = {nfc/nrep}    $ replica fingers of M1r and M2r (same unit finger as the cell)
.param nstr = {nfr}         $ fingers of the vgg2 string's diode M2d; fewer lowers the string's
*                             current at the same density (its output resistance rises)
.param irep = {icell/nrep}  $ replica current
.param istr = {irep*nstr/nfr}  $ vgg2-string current (same current density)
.param wrx  = 1u            $ Rx width; rppd 260 ohm/sq plus 35 ohm.um at each end
.param lrx  = {(vx/istr - 2*35e-6/wrx)*(wrx + 0.006e-6)/260}
.param wrl  = 4u            $ Rl width; wide, so its ends stay a small part of a small R
.param lrl  = {max((vlift/istr - 2*35e-6/wrl)*(wrl + 0.006e-6)/260, 0.4u)}
.param ipu  = 5u            $ current of one pMOS mirror finger
.param wpu  = 4u            $ pMOS unit finger: Vsg 0.51-0.57 V at 5 uA, so Mp2 keeps 0.19 V
.param lp   = 1u            $   at ss_cold (vgg2 0.88 V at 1.08 V); 1 um for output resistance
.param npr  = {nint(irep/ipu)}  $ pMOS fingers for irep
.param nps  = {nint(istr/ipu)}  $ pMOS fingers for istr
.param npi  = {nint(iin/ipu)}   $ pMOS fingers for iin (1:1)

* ---- enable decode: enb = not en, ena = en (buffered), vbg = en (buffered) ----
* minimum inverters: a few fF on en (driven through 1 kohm), off-leakage of a few nA at ff_hot
XI1n enb en  vss vss sg13_lv_nmos w=1u l=0.13u  $ drives about 40 fF of switch gates
XI1p enb en  vdd vdd sg13_lv_pmos w=2u l=0.13u  $ 2x for equal rise and fall
XI2n ena enb vss vss sg13_lv_nmos w=1u l=0.13u  $ drives TG1/TG2 nMOS and the pref pull-up
XI2p ena enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XI3n vbg enb vss vss sg13_lv_nmos w=1u l=0.13u  $ vbg: 2-3 kohm on-resistance << the 20 kohm
XI3p vbg enb vdd vdd sg13_lv_pmos w=2u l=0.13u  $   feed, so the core's R-C sets vbg's settling

* ---- reference input ----
* TG1 carries the 50 uA: 0.17 V drop at ss_cold, which leaves Mrc saturated; at 0.13 um the
* nMOS leaks least, the pMOS at 0.18 um leaks a third of 0.13 um: sleep leakage into iref
* (TG1 + TG2) is 0.06 uA at ff_hot against 0.1 uA.
XTn  iref ena ndr  vss sg13_lv_nmos w=6u l=0.13u
XTp  iref enb ndr  vdd sg13_lv_pmos w=8u l=0.18u
* TG2 carries only gate current: smallest useful size
XSn  iref ena nref vss sg13_lv_nmos w=0.5u l=0.13u
XSp  iref enb nref vdd sg13_lv_pmos w=0.5u l=0.13u
* reference diode (gate from the pin side) under its cascode. Mref: 2 um long for matching,
* 3 fingers so v(iref) is 0.60 V at ss_cold (0.23 V under vdd - 0.25 V). Mrc: wide, so its
* Vgs is small and Mref keeps 0.18-0.29 V of Vds; its gate area keeps nref under 1 pF.
XMrc ndr  nref xr  vss sg13_lv_nmos w=40u l=1u ng=20
XMref xr  nref vss vss sg13_lv_nmos w=6u  l=2u ng=3
XPDr nref enb  vss vss sg13_lv_nmos w=1u l=0.13u    $ sleep: empties the mirror gates
XPDd ndr  enb  vss vss sg13_lv_nmos w=0.5u l=0.13u  $ sleep: holds TG1's far side at vss
* 1:1 copy under the same cascode as the diode: Mn1's Vds follows Mref's at any supply (copy
* error 0.5-1.5% over corners, against 3-4% without the cascodes)
XMnc pref nref xn  vss sg13_lv_nmos w=40u l=1u ng=20
XMn1 xn   nref vss vss sg13_lv_nmos w=6u  l=2u ng=3
* pMOS diode: iin at ipu a finger
XMpd pref pref vdd vdd sg13_lv_pmos w={wpu*npi} l={lp} ng={npi}
XPUp pref ena  vdd vdd sg13_lv_pmos w=1u l=0.13u    $ sleep: turns every pMOS source off

* ---- replica stack: irep into M2r's drain, which is M1r's gate (vgg1) ----
XMp1 vgg1 pref vdd vdd sg13_lv_pmos w={wpu*npr} l={lp} ng={npr}  $ irep = icell/N
XM2r vgg1 vg2r jr  vss sg13_lv_nmos w={wf*nfr} l={lc} ng={nfr}  $ cell's M2, 1:N
XM1r jr   vgg1 vss vss sg13_lv_nmos w={wf*nfr} l={lc} ng={nfr}  $ cell's M1, 1:N, triode at Vx

* ---- vgg2 string: irep through Rl (M2r's lift), the M2-type diode and Rx (Vx) ----
XMp2 vg2r pref vdd vdd sg13_lv_pmos w={wpu*nps} l={lp} ng={nps}  $ istr (= irep at the defaults)
XRl  vg2r vgg2 vss rppd w={wrl} l={lrl} b=0          $ vlift/irep (67 ohm at icell 1.5 mA, N = 10)
XM2d vgg2 vgg2 vxn vss sg13_lv_nmos w={wf*nstr} l={lc} ng={nstr}  $ M2's Vgs at the cell's density
XRx  vxn  vss  vss rppd w={wrx} l={lrx} b=0          $ Vx/irep (867 ohm at vx 0.13 V, irep 150 uA)

* ---- vbuf: the reference copied 1:1 into the buffer's diode ----
XMpb vbuf pref vdd vdd sg13_lv_pmos w={wpu*npi} l={lp} ng={npi}  $ iin, 1:1
XMb  vbuf vbuf vss vss sg13_lv_nmos w=10u l=0.5u ng=5  $ the contract's diode
* No decoupling here: the buffer's switch shields its sink's gate from the IF swing, and the
* sink's own 3.8 pF is the load; the whole mixer wakes in 301 ns at tt and 376 ns at ss_cold
* (benches/wake.sp, the slowest signal being the supply current).

* ---- estimated wire loads on the long nets (about 300 um of route each) ----
XCw1 vgg1 vss cparasitic c=50f
XCw2 vgg2 vss cparasitic c=50f
XCwb vbuf vss cparasitic c=50f
XCwg vbg  vss cparasitic c=50f
XCwr iref vss cparasitic c=50f
.ends jeldix_bias
