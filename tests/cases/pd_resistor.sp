* pd_resistor: known answer of the power-down measurement. A 47 kohm resistor from vdd to vss
* stands in place of the IP (iref left open), so at 1.32 V the bench must read
* i_pd_ua = 1.32 V / 47 kohm = 28.09 uA. Run by tests/test_benches.py through the sign-off tool
* at the ff_hot corner (1.32 V).
.subckt jeldix rf lo ifout en iref vdd vss
R1 vdd vss 47k
.ends jeldix
.include benches/pd_body.inc
.end
