* cmrs: gain of the common-mode rejection stage and its common-mode loop, probed between VCTL and VST

VDD vdd 0 {vdd}
VSS vss 0 0
VEN en 0 {vdd}
XBIAS en vcm vpg vmi vdd vss cgm_bias
XPAIR vip vim vop1 vom1 vmi vss inv_pair
XCMRS vop1 vom1 vctl vst vcm vpg en vdd vss cmrs

* VCM LOAD: the largest DC current and capacitance of the pin table
IVCM vcm vss 1u
CVCM vcm vss 2p

* LOAD: the gain stage, and the driver with each output returned to its input through 1 GH, so
* that the driver's inputs rest at its trip point. No output CMFB is placed, so the gain stage's
* pass gate (VCF) is held on VPG.
XG vop1 vom1 xop xom vcm vpg vpg vmg nbias pbias en vdd vss gain_stage
XD xom xop ob oa vpg vmd en vdd vss driver
L1 oa xom 1e9
L2 ob xop 1e9
CL1 oa vss 1p
CL2 ob vss 1p

* INPUTS: at VCM, each with its own ac source
EVIP vipx vss vcm vss 1
VIP vip vipx dc 0 ac 0
EVIM vimx vss vcm vss 1
VIM vim vimx dc 0 ac 0

* LOOP PROBE: series voltage and shunt current at VST, by Tian's method
VPROBE vst vctl dc 0 ac 0
IPROBE vss vst dc 0 ac 0

.control
set num_threads=1
op
let cm_err_mv = ((v(vop1) + v(vom1)) / 2 - v(vcm)) * 1000
print cm_err_mv
echo "vcm_v = $&v(vcm)"
echo "vmi_v = $&v(vmi)"
echo "vpg_v = $&v(vpg)"
echo "vop1_v = $&v(vop1)"
echo "vom1_v = $&v(vom1)"
echo "vctl_v = $&v(vctl)"
echo "vmc_v = $&v(xcmrs.vmc)"
echo "vsense_v = $&v(xcmrs.vsense)"
echo "vtail_v = $&v(xcmrs.vtail)"
echo "vdiode_v = $&v(xcmrs.vdiode)"

* DIFFERENTIAL AND COMMON-MODE GAIN, at the sweep's first point
alter @vip[acmag] = 0.5
alter @vim[acmag] = 0.5
alter @vim[acphase] = 180
ac dec 20 1k 10g
let cmrs_gain_db = db((v(vop1) - v(vom1)) / (v(vip) - v(vim)))
let cmrs_gain_db = cmrs_gain_db[0]
print cmrs_gain_db
alter @vim[acphase] = 0
ac dec 20 1k 10g
let cm_gain_db = db((v(vop1) + v(vom1)) / (v(vip) + v(vim)))
let cm_gain_db = cm_gain_db[0]
print cm_gain_db
alter @vip[acmag] = 0
alter @vim[acmag] = 0

* COMMON-MODE LOOP: voltage run, then current run
alter @vprobe[acmag] = 1
ac dec 20 1k 10g
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
alter @iprobe[acmag] = 0

* With the probe's current from VST into VCTL, this is the return ratio, positive at low
* frequency for negative feedback.
let tian = 2 * ({$voltage_run}.vprobe#branch * v(vst) - {$voltage_run}.vst * vprobe#branch)
let tian = tian + {$voltage_run}.vst + vprobe#branch
let loop = -1 / (1 - 1 / tian)
let loop_mag = mag(loop)
let loop_deg = cph(loop) * 180 / pi
let cm_loop_db = db(loop)
let cm_loop_db = cm_loop_db[0]
print cm_loop_db
meas ac crossover_hz when loop_mag = 1 fall = last
meas ac crossover_phase find loop_deg at = crossover_hz
let cm_crossover_mhz = crossover_hz / 1e6
print cm_crossover_mhz

* A loop with positive feedback at low frequency has no phase margin, so the figure is left a word.
if real(loop[0]) > 0
  let cm_margin_deg = 180 + crossover_phase
  print cm_margin_deg
else
  echo "cm_margin_deg = positive feedback"
end
.endc
.end
