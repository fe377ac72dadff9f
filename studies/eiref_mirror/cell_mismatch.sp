E_Iref mirror cell mismatch deck
* ----------------------------------------------------------------------
* cell_mismatch.sp  Mismatch of the drawn eiref_mirror netlist
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Models, supply and cell
* ----------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../views/eiref_mirror.spice
.temp 27
vdd vdd 0 1.2

iref  iref 0 750n
xcell vdd iref ictrl eiref_mirror

* drain held at the diode voltage, as an ideal cascode holds it
ehold ictrl 0 iref 0 1

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
setseed 1000

* each op opens a new plot, so the sums are carried as variables
set samples = 200
set s1 = 0
set s2 = 0
repeat $samples
  reset
  op
  let e  = (i(ehold) - 750n) * 1e9
  let a1 = $s1 + e
  let a2 = $s2 + e * e
  set s1 = $&a1
  set s2 = $&a2
end
let mu    = $s1 / $samples
let sigma = sqrt(($s2 - $samples * mu * mu) / ($samples - 1))
echo "samples      = $samples"
echo "mean_err_na  = $&mu"
echo "sigma_err_na = $&sigma"
.endc
.end
