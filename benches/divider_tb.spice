divider counts at N = 6, 7, 8 under a rising input frequency, and its delay into the PFD
.include header.spice
.include cells.spice

.param f_start=1e9 f_stop=1.5e9 sweep=60n tmax=20p
.include params.spice

.param tau={sweep/ln(f_stop/f_start)}

* SUPPLY
Vdd vdd 0 {vdd}

* CHIRP
* The input frequency rises exponentially from f_start to f_stop, a few percent per divided
* period, so each count sees nearly one frequency. phase is the input's count of cycles.
Bphase phase 0 V={f_start*tau}*(exp(time/{tau})-1)
Bsource source 0 V={vdd/2}*(1+sin(2*pi*v(phase)))
Rsource source drive_in 200

* DIVIDERS AND THEIR LOADS
* Each divider has its own pair of kit inverters as driver.
.subckt divider_slice vdd drive_in nsel0 nsel1 div
Xsquare drive_in 0 0 vdd vdd drive_b sky130_fd_sc_hd__inv_1
Xdrive drive_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
Xdivider vdd 0 clk nsel0 nsel1 div divider
Cw_div div 0 11f $ top route and logic input
.ends divider_slice

Rlow low 0 1k
Rhigh high vdd 1k
Xn6 vdd drive_in low low div6 divider_slice
Xn7 vdd drive_in high low div7 divider_slice
Xn8 vdd drive_in low high div8 divider_slice

* The PFD loads only the N = 8 slice, whose delay is measured. div lies outside the counting
* loop, so its load does not move the other slices' limits.
Xpfd vdd 0 0 div8 0 up upb dn dnb pfd

.tran {tmax} {sweep} 0 {tmax}
.options method=trap

.control
set num_threads=1
set filetype=ascii
run
write divider.raw v(phase) v(xn6.clk) v(xn7.clk) v(xn8.clk) v(div6) v(div7) v(div8)
.endc
.end
