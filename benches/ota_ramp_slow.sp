* ota_ramp_slow: the joined cells in unity feedback, EN tied to VDD, VDD ramped from 0 V in {ramp} with every node at 0 V

VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VSS vss 0 0
VRAMP ramp 0 {ramp}

* BIAS: VCM drives the cells' gates and nothing else
XBIAS vdd vcm vpg vmi vdd vss cgm_bias

* SIGNAL PATH: input pair, CMRS with VCTL on VST, gain stage, driver with Cc and Rz, 1 pF per side
XPAIR vip vim vop1 vom1 vmi vss inv_pair
XCMRS vop1 vom1 vct vct vcm vpg vdd vdd vss cmrs
XG vop1 vom1 xop xom vcm vpg vcf vmg nbias pbias vdd vdd vss gain_stage
XD xom xop vom vop vpg vmd vdd vdd vss driver
CL1 vop vss 1p
CL2 vom vss 1p
XF vop vom vcm vpg vcf vdd vdd vss cmfb

* TIME STEP: the ramp runs at steps of up to a 400th of its length; from its end the corners of
* this pulse, 50 ns apart, keep the steps short where the settling is read
VTICK tick 0 pulse(0 1 {ramp} 50n 50n 0 100n)
RTICK tick 0 1k

* FEEDBACK: unity, each output to the input of the other side, with 200 mV differential in the wires
VFBP vim vop 0.1
VFBM vip vom -0.1

.control
set num_threads=1
op
let healthy_vd = v(vop) - v(vom)
echo "healthy_vd_v = $&healthy_vd"
echo "healthy_vcm_v = $&v(vcm)"
echo "event_s = $&v(ramp)"
let stop = v(ramp) + 15.1e-6
let max_step = v(ramp) / 400
tran 5n $&stop 0 $&max_step uic
set numdgt=15
wrdata waves.txt v(vop) v(vom)
.endc
.end
