# Design notes: what failed on the way, its cause, its fix

Each entry names the block and the run that showed it. All runs are schematic (ngspice 45, IHP
SG13G2 models) unless they say otherwise.

## Bias (ip/bias.sp)

1. **Reference copy 16 % high.** A 10 um / 0.5 um copy of the reference diode carried +16 % at tt:
   at low Vgs the copy's current moves with its drain voltage (0.66 V against the diode's 0.40 V).
   Fix: L = 2 um devices, each under an equal cascode, so both see nearly the same Vds (copy error
   0.5-1.5 % over the corners). Block bench, op at tt, ss_cold, ff_hot.
2. **Reference pin out of compliance at ss_cold.** A single 4 um / 4 um transmission gate in
   series with the diode dropped 0.15 V at ss_cold (1.08 V, -40 C): v(iref) 0.78 V, and the bench's
   PMOS mirror fell to 48 uA. Fix: the diode's gate is taken from the pin side through a second
   transmission gate that carries no DC current, and the current-carrying gate is wider.
3. **A second diode to correct M2r's drain offset did nothing.** A separate M2-type device meant to
   shift M2r's gate moved the replica's joint by under 1 mV, since its own drain (0.65 V) was as far
   from the cell's (0.95 V). Fix: an 83 ohm rppd lift (vlift = 10 mV) under the vgg2 diode.
4. **Wider reference diode to lower v(iref)** (8 um / 2 um) brought the copy error back to
   +2-3 % at ff_hot. Not taken.
5. **Off-leakage grows with L in this kit.** nMOS off-leakage at ff_hot was 3.7 nA/um at 0.13 um
   against 25 nA/um at 0.5 um, so the switches and inverters stay at 0.13 um and the transmission
   gate's pMOS is 0.18 um.
6. **A 1:5 replica for matching** lowered the cell-current sigma only from 3.96 % to 3.31 % (20
   fixed seeds, tt) for +60 uA and a slower vgg2 (232 to 286 ns). Not taken: 1:10 stays.
