* unit finger scan: self-biased inverter of one nfet finger and two pfet fingers, ss, -40 C, 1.50 V rail
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param finger=4
VM vm 0 1.5
XN out out 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={finger}
XP1 out out vm vm sky130_fd_pr__pfet_01v8 l=0.15 w={finger}
XP2 out out vm vm sky130_fd_pr__pfet_01v8 l=0.15 w={finger}

.control
set num_threads=1
echo "finger_um trip_v gm_us id_ua gm_per_nmos_um units_for_1.4mS"
foreach finger 0.75 2.0 4.0 6.0 10.0
  alterparam finger=$finger
  reset
  op
  let gm = (@m.xn.msky130_fd_pr__nfet_01v8[gm] + @m.xp1.msky130_fd_pr__pfet_01v8[gm] + @m.xp2.msky130_fd_pr__pfet_01v8[gm]) * 1e6
  let id = @m.xn.msky130_fd_pr__nfet_01v8[id] * 1e6
  let density = gm / $finger
  let units = 1400 / (2 * gm)
  echo "$finger $&v(out) $&gm $&id $&density $&units"
end
.endc
.end
