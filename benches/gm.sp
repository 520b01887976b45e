* gm: input inverter gm against its sizing target, with the bias wired as in the block

VDD vdd 0 {vdd}
VSS vss 0 0
VEN en 0 {vdd}
XBIAS en vcm vpg vmi vdd vss cgm_bias
XPAIR vip vim vop1 vom1 vmi vss inv_pair

* VCM LOAD: the largest DC current and capacitance of the pin table
IVCM vcm vss 1u
CVCM vcm vss 2p

* INPUTS: VCM plus and minus the step, differential as in the block
VSTEP step 0 0
BVIP vip 0 V = v(vcm) + v(step)
BVIM vim 0 V = v(vcm) - v(step)

* OUTPUTS: held at VCM through sense sources
EVOM vomx 0 vcm 0 1
VSENSEOM vom1 vomx 0
EVOP vopx 0 vcm 0 1
VSENSEOP vop1 vopx 0

.control
set num_threads=1
dc vstep -0.005 0.005 0.01
let gm_us = abs(i(vsenseom)[1] - i(vsenseom)[0]) / 0.01 * 1e6
let gm_other_us = abs(i(vsenseop)[1] - i(vsenseop)[0]) / 0.01 * 1e6
print gm_us gm_other_us
let vcm_v = v(vcm)[0]
print vcm_v
.endc
.end
