* bench_iref: the bench's 50 uA reference for the iref pin. A PMOS mirror on its own supply, so
* the pin meets a source with real compliance (the IP sinks the current), not an ideal source.
* Wide, long devices keep its saturation voltage near 0.15 V: at 1.08 V it serves pins up to
* about 0.85 V. Benches print the pin's voltage against the compliance they measure on a copy.
.subckt bench_iref out vsup iset=50u
Iset d 0 {iset}
XP1 d d vsup vsup sg13_lv_pmos w=40u l=1u ng=8
XP2 out d vsup vsup sg13_lv_pmos w=40u l=1u ng=8
.ends bench_iref
