* bias_rewake: the settled bias has EN low for 50 ns, then high again

VDD vdd 0 {vdd}
VSS vss 0 0
VEN en 0 dc {vdd} pwl(0 {vdd} 200n {vdd} 201n 0 250n 0 251n {vdd})
XBIAS en vcm vpg vmi vdd vss cgm_bias
XPAIR vcm vcm vop1 vom1 vmi vss inv_pair

* VCM LOAD: the largest DC current and capacitance of the pin table
IVCM vcm vss 1u
CVCM vcm vss 2p

* OUTPUTS: held at VCM
EVOM vom1 0 vcm 0 1
EVOP vop1 0 vcm 0 1

.control
set num_threads=1
set max_step = 2n
op
echo "healthy_vcm_v = $&v(vcm)"
echo "healthy_vmi_v = $&v(vmi)"
echo "event_s = 250.5e-9"
tran 1n 2.7u 0 $max_step
set numdgt=15
wrdata waves.txt v(vcm) v(vmi)
.endc
.end
