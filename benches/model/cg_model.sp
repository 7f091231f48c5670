* cg_model: conversion gain of the Verilog-A model, with cg's sources, load, record and FFT
* ---------------------------------------------------------------------------------------------
* cg_model.sp: conversion gain of the Verilog-A model
* ---------------------------------------------------------------------------------------------
* jeldix_model.sp is written in the run folder by py/modelbench.py
.include jeldix_model.sp
.include benches/cg_body.inc
.end
