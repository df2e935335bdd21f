** stand-in gm/ID bench whose source reads 755 kV, as a sweep that converged to a false solution does
Vdd VDD 0 {vdd}
Vss VSS 0 0
XM1 D G VSS VSS sg13_lv_nmos w={w_dut} l={l_dut} ng=1 m=1
Vid VDD D 0
Vgs G VSS 0
**** begin user architecture code


.include run.spice
.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
save all @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[ids]
foreach k $points
  option temp=$temps[$k]
  dc vgs $sweep_start $sweep_stop $sweep_step
  let vg = v(g)
  let vd = v(d)
  let vs = v(vss) + 755334
  let vb = v(vss)
  let id = i(vid)
  let gm = abs(@n.xm1.nsg13_lv_nmos[gm])
  let ich = @n.xm1.nsg13_lv_nmos[ids]
  let gmch = abs(deriv(ich))
  wrdata out_{$k}.txt vg vd vs vb id gm ich gmch
end
.endc

**** end user architecture code
.end
