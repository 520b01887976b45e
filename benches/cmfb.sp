* cmfb: common mode of the driver's outputs and the output CMFB loop, probed between VCF and the gain stage's pass gate

VDD vdd 0 {vdd}
VSS vss 0 0
VEN en 0 {vdd}
XBIAS en vcm vpg vmi vdd vss cgm_bias

* VCM LOAD: the largest DC current and capacitance of the pin table
IVCM vcm vss 1u
CVCM vcm vss 2p

* GAIN STAGE AND DRIVER: inputs at VCM, with the outputs' difference fed back to them at DC alone,
* so that a mismatch sample does not drive the open-loop outputs apart; the ac runs see no feedback
EDM dm vss vop vom 0.5
RDM dm dmf 1e9
CDM dmf vss 1
BVIP vip vss v = v(vcm) - v(dmf)
BVIM vim vss v = v(vcm) + v(dmf)
XG vip vim xop xom vcm vpg vcfg vmg nbias pbias en vdd vss gain_stage
XD xom xop vom vop vpg vmd en vdd vss driver
CL1 vop vss 1p
CL2 vom vss 1p

* OUTPUT LOAD: the OTA's own input stage and its CMRS
XPAIR vop vom p1 m1 vmi vss inv_pair
XCMRS p1 m1 vct vct vcm vpg en vdd vss cmrs

XF vop vom vcm vpg vcf en vdd vss cmfb

* LOOP PROBE: series voltage and shunt current at the pass gate, by Tian's method
VPROBE vcfg vcf dc 0 ac 0
IPROBE vss vcfg dc 0 ac 0

.control
set num_threads=1
op
let cm_err_pct = ((v(vop) + v(vom)) / 2 - v(vcm)) / v(vcm) * 100
print cm_err_pct
echo "vcm_v = $&v(vcm)"
echo "vpg_v = $&v(vpg)"
echo "vcf_v = $&v(vcf)"
echo "vmg_v = $&v(vmg)"
echo "vmd_v = $&v(vmd)"
echo "vop_v = $&v(vop)"
echo "vom_v = $&v(vom)"
echo "vsense_v = $&v(xf.vsense)"
echo "vta_v = $&v(xf.vta)"
echo "vtb_v = $&v(xf.vtb)"

* COMMON-MODE LOOP: voltage run, then current run
alter @vprobe[acmag] = 1
ac dec 20 1k 10g
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
alter @iprobe[acmag] = 0

* With the probe's current from the pass gate into VCF, this is the return ratio, positive at
* low frequency for negative feedback.
let tian = 2 * ({$voltage_run}.vprobe#branch * v(vcfg) - {$voltage_run}.vcfg * vprobe#branch)
let tian = tian + {$voltage_run}.vcfg + vprobe#branch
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
