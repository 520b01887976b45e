* bias_ramp: EN tied to VDD, VDD ramps from 0 V in 10 us with every node at 0 V

VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
VSS vss 0 0
XBIAS vdd vcm vpg vmi vdd vss cgm_bias
XPAIR vcm vcm vop1 vom1 vmi vss inv_pair

* VCM LOAD: the largest DC current and capacitance of the pin table
IVCM vcm vss 1u
CVCM vcm vss 2p

* OUTPUTS: held at VCM
EVOM vom1 0 vcm 0 1
EVOP vop1 0 vcm 0 1

.control
set num_threads=1
set max_step = 10n
op
echo "healthy_vcm_v = $&v(vcm)"
echo "healthy_vmi_v = $&v(vmi)"
echo "event_s = 10e-6"
tran 5n 25.1u 0 $max_step uic
set numdgt=15
wrdata waves.txt v(vcm) v(vmi)
.endc
.end
