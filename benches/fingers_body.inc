* ---------------------------------------------------------------------------------------------
* fingers_body.inc: gate admittance as a series R-C
* ---------------------------------------------------------------------------------------------
.control
ac lin 1 7e9 7e9
let w = 2*pi*7e9
foreach dev merged fingers
  let z = -1 / i(vg$dev)
  let cgg = -1e15 / (w * imag(z))
  let rg = real(z)
  echo "cgg_ff_$dev = $&cgg"
  echo "rg_ohm_$dev = $&rg"
  let cgg_$dev = cgg
  let rg_$dev = rg
end
let cgg_ratio = cgg_fingers / cgg_merged
let rg_ratio = rg_merged / rg_fingers
echo "cgg_ratio = $&cgg_ratio"
echo "rg_ratio = $&rg_ratio"
.endc
