* cg_model: conversion gain of the Verilog-A model, with cg's sources, load, record and FFT
* jeldix_model.sp, written in the run folder by py/modelbench.py, defines the subcircuit jeldix as
* the model (model/jeldix.va through build/model/jeldix.osdi) with the parameters fitted at this
* corner; benches/cg_body.inc is the very run of benches/cg.sp (RF -30 dBm unless prf_dbm is set
* again, LO 4 dBm, 50 ohm IF load, 20 ns coherent record read by py/ifpower.py).
.include jeldix_model.sp
.include benches/cg_body.inc
.end
