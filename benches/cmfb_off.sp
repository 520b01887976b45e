* cmfb_off: supply current of the bias, gain stage, driver, output CMFB and the input stage's CMRS with EN low

VDD vdd 0 {vdd}
VSS vss 0 0
VEN en 0 0
XBIAS en vcm vpg vmi vdd vss cgm_bias

* The VCM load of the cmfb bench is left out. Its current stands for stages that are powered
* down here, and it would only pull VCM below VSS through the bias's VCM switch.

EVIP vip vss vcm vss 1
EVIM vim vss vcm vss 1
XG vip vim xop xom vcm vpg vcf vmg nbias pbias en vdd vss gain_stage
XD xom xop vom vop vpg vmd en vdd vss driver
CL1 vop vss 1p
CL2 vom vss 1p

XPAIR vop vom p1 m1 vmi vss inv_pair
XCMRS p1 m1 vct vct vcm vpg en vdd vss cmrs

XF vop vom vcm vpg vcf en vdd vss cmfb

.control
set num_threads=1
op
echo "vmg_v = $&v(vmg)"
echo "vmd_v = $&v(vmd)"
echo "vmi_v = $&v(vmi)"
echo "vmc_v = $&v(xcmrs.vmc)"
echo "vpg_v = $&v(vpg)"
echo "vcf_v = $&v(vcf)"
echo "vop_v = $&v(vop)"
echo "vom_v = $&v(vom)"
echo "xop_v = $&v(xop)"
echo "xom_v = $&v(xom)"
let ioff_na = -i(vdd) * 1e9
print ioff_na
.endc
.end
