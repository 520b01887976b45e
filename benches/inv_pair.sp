* inv_pair: gm and trip point of each input inverter at its own trip point

VDD vdd 0 {vdd}
VM vm 0 {vdd - 0.12}
VSS vss 0 0
XDUT vip vim vop1 vom1 vm vss inv_pair

* SELF BIAS: inductors close each inverter at DC, capacitors hold the outputs at AC ground
LBIASP vip vom1 1G
LBIASM vim vop1 1G
COUTP vom1 senseom 1
COUTM vop1 senseop 1
VSENSEOM senseom 0 0
VSENSEOP senseop 0 0

* DRIVE
CINP vip drivep 1
CINM vim drivem 1
VDRIVEP drivep 0 dc 0 ac 1
VDRIVEM drivem 0 dc 0 ac 1

.control
set num_threads=1
op
echo "trip_vom1_v = $&v(vom1)"
echo "trip_vop1_v = $&v(vop1)"
ac lin 1 1meg 1meg
let gm_vom1_us = mag(i(vsenseom)) / mag(v(vip)) * 1e6
let gm_vop1_us = mag(i(vsenseop)) / mag(v(vim)) * 1e6
print gm_vom1_us
print gm_vop1_us
.endc
.end
