* macro_cg: conversion gain of the extracted macro with its spirals
* ---------------------------------------------------------------------------------------------
* macro_cg.sp: cg of the drawn macro, lines as subcircuits
* ---------------------------------------------------------------------------------------------
.include benches/macro_top.inc
.include benches/cg_body.inc
.end
