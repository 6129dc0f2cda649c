loop_plate deck: how closely an off band capacitor's floating plate follows its ring node
.include header.spice
.include cells.spice

.param period=1.25n edge=300p
.include params.spice

* DRIVE
* A ring node's swing at 800 MHz through a stage's output resistance, band bits off.
Vdd vdd 0 {vdd}
Vnode drive 0 pulse(0 {vdd} 0.1n {edge} {edge} {period/2 - edge} {period})
Rnode drive node 500
Xband 0 node 0 0 0 ringcore_band

* The plates start at ground with their node, so their lowest point sits at ground from the
* first cycle and they do not pump up.
.ic v(xband.bottom0)=0 v(xband.bottom1)=0 v(xband.bottom2)=0
.options method=trap

.control
set num_threads=1
tran 10p 60n 0 20p
meas tran node_mean avg v(node) from=10n to=60n
meas tran plate0_mean avg v(xband.bottom0) from=10n to=60n
meas tran plate1_mean avg v(xband.bottom1) from=10n to=60n
meas tran plate2_mean avg v(xband.bottom2) from=10n to=60n
meas tran plate0_low min v(xband.bottom0) from=10n to=60n
meas tran plate2_low min v(xband.bottom2) from=10n to=60n
let follow0 = plate0_mean/node_mean
let follow1 = plate1_mean/node_mean
let follow2 = plate2_mean/node_mean
echo "plate_follow_0 = $&follow0"
echo "plate_follow_1 = $&follow1"
echo "plate_follow_2 = $&follow2"
echo "plate_low_0_v = $&plate0_low"
echo "plate_low_2_v = $&plate2_low"
rusage totiter tranpoints
.endc
.end
