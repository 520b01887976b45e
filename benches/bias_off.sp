* bias_off: supply current of the bias with EN low

VDD vdd 0 {vdd}
VSS vss 0 0
VEN en 0 0
XBIAS en vcm vpg vmi vdd vss cgm_bias
XPAIR vcm vcm vop1 vom1 vmi vss inv_pair

.control
set num_threads=1
op
let ioff_na = -i(vdd) * 1e9
print ioff_na
.endc
.end
