* bias_op: operating point of the constant-gm bias with the input pair on its rail

VDD vdd 0 {vdd}
VSS vss 0 0
VEN en 0 {vdd}
XBIAS en vcm vpg vmix vdd vss cgm_bias
VRAIL vmix vmi 0
XPAIR vcm vcm vop1 vom1 vmi vss inv_pair

* VCM LOAD: the largest DC current and capacitance of the pin table
IVCM vcm vss 1u
CVCM vcm vss 2p

* OUTPUTS: held at VCM
EVOM vom1 0 vcm 0 1
EVOP vop1 0 vcm 0 1

.control
set num_threads=1
op
let supply_ua = -i(vdd) * 1e6
let input_rail_ua = i(vrail) * 1e6
let bias_ua = supply_ua - input_rail_ua
let tail_vds_mv = (v(vdd) - v(xbias.tail)) * 1000
let pass_vds_mv = (v(vdd) - v(xbias.vmb)) * 1000
let input_pass_vds_mv = (v(vdd) - v(vmi)) * 1000
echo "vmb_v = $&v(xbias.vmb)"
echo "vcm_v = $&v(vcm)"
echo "vpg_v = $&v(vpg)"
echo "vmi_v = $&v(vmi)"
let vqo_vcm_mv = (v(xbias.vqo) - v(vcm)) * 1000
print supply_ua input_rail_ua bias_ua tail_vds_mv pass_vds_mv input_pass_vds_mv vqo_vcm_mv
let startup_vsg_v = v(vdd) - v(xbias.x)
print startup_vsg_v
.endc
.end
