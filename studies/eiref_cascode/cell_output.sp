E_Iref cascoded mirror cell output deck
* ----------------------------------------------------------------------
* cell_output.sp  E_Iref of the drawn cascoded cell at three ictrl voltages
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Models, supply and cell
* ----------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../views/eiref_cascode.spice
.temp 27
vdd vdd 0 1.2

* the bias drop of bias_rc_eiref, and the sample switch held closed
iref  iref 0 750n
xr    a iref 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
vg    g a 0
xcell vdd g iref x1 x2 a ictrl eiref_cascode
vctrl ictrl 0 0.5

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
foreach victrl 0.3 0.5 0.7
  alter vctrl dc = $victrl
  op
  let err_na = i(vctrl) * 1e9 - 750
  echo "ictrl $victrl V: err_na = $&err_na, x1 = $&v(x1), x2 = $&v(x2), a = $&v(a), iref = $&v(iref)"
end
.endc
.end
