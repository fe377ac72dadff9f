E_Iref mirror cell output deck
* ----------------------------------------------------------------------
* cell_output.sp  E_Iref of the drawn cell at three ictrl voltages
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Models, supply and cell
* ----------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../views/eiref_mirror.spice
.temp 27
vdd vdd 0 1.2

iref  iref 0 750n
xcell vdd iref ictrl eiref_mirror
vctrl ictrl 0 0.5

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
op
let vdiode = v(iref)
alter vctrl dc = $&vdiode
op
let held_na = i(vctrl) * 1e9
let vsg     = 1.2 - v(iref)
echo "vsg_v   = $&vsg"
echo "held_na = $&held_na"

* each op opens a new plot, so the held current is carried as a variable
set held = $&held_na
foreach victrl 0.3 0.5 0.7
  alter vctrl dc = $victrl
  op
  let err_na = i(vctrl) * 1e9 - $held
  echo "err_na at ictrl $victrl V = $&err_na"
end
.endc
.end
