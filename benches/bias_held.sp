* bias_held: EN tied to VDD at full supply, the loop held in its zero-current state at the start

VDD vdd 0 {vdd}
VSS vss 0 0
XBIAS vdd vcm vpg vmi vdd vss cgm_bias
XPAIR vcm vcm vop1 vom1 vmi vss inv_pair

* VCM LOAD: the largest DC current and capacitance of the pin table
IVCM vcm vss 1u
CVCM vcm vss 2p

* OUTPUTS: held at VCM
EVOM vom1 0 vcm 0 1
EVOP vop1 0 vcm 0 1

* ZERO-CURRENT STATE: held for the initial operating point, released at the start
.ic v(xbias.vmb)=0 v(vcm)=0 v(vmi)=0 v(xbias.vqi)=0 v(xbias.vqo)=0 v(vpg)={vdd}

.control
set num_threads=1
set max_step = 2n
op
echo "healthy_vcm_v = $&v(vcm)"
echo "healthy_vmi_v = $&v(vmi)"
echo "event_s = 0"
tran 1n 15u 0 $max_step
set numdgt=15
wrdata waves.txt v(vcm) v(vmi)
.endc
.end
