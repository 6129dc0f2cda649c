divider bench: counts, delay and supply current at N = 6, 7, 8
.include header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/divider.spice

.param fclk=800e6 nsel0v=0 nsel1v=1.8 icv=0
.option num_threads=1

* SUPPLIES
Vdd vdd 0 1.8
Vdiv vdd_div 0 1.8

* RING NODE P1
* A sine through 300 Ohm stands in for the ring stage's output: slow, not quite rail-to-rail edges.
Vclk src 0 SIN(0.9 0.8 {fclk})
Rclk src clk 300

* SELECT FROM THE LOGIC
Vsel0 sel0 0 {nsel0v}
Vsel1 sel1 0 {nsel1v}
Xbuf0 sel0 0 0 vdd vdd nsel0 sky130_fd_sc_hd__buf_2
Xbuf1 sel1 0 0 vdd vdd nsel1 sky130_fd_sc_hd__buf_2

* DIVIDER AND ITS LOAD
Xdivider vdd_div 0 clk nsel0 nsel1 div divider
Xpfd_flop div 0 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfxtp_1
Cbridge div 0 18f $ logic input bridge and wire

* START STATE
* Every flop starts at icv.
.ic v(xdivider.q1)={icv} v(xdivider.q2)={icv} v(xdivider.count0)={icv} v(xdivider.count1)={icv}

.control
set num_threads=1
let cycles = 96

foreach freq 800e6 1.44e9
  foreach code 0 1 2 3
    foreach start 0 1.8
      let sel0 = 0
      let sel1 = 0
      if $code = 1
        let sel0 = 1.8
      end
      if $code = 2
        let sel1 = 1.8
      end
      if $code = 3
        let sel0 = 1.8
        let sel1 = 1.8
      end
      alterparam fclk = $freq
      alterparam nsel0v = $&sel0
      alterparam nsel1v = $&sel1
      alterparam icv = $start
      reset
      let period = 1/$freq
      let tstop = cycles*period
      tran 2p $&tstop 0 10p

      * DIVIDED EDGES
      let edges = 0
      let k = 1
      let times = vector(40)
      while k <= 40
        meas tran tedge when v(div)=0.9 rise=$&k
        if tedge > 0
          let times[k-1] = tedge
          let edges = k
        end
        let tedge = -1
        let k = k + 1
      end

      * COUNTS BETWEEN EDGES
      let counts = vector(edges - 1)
      let k = 0
      while k < edges - 1
        let counts[k] = floor((times[k+1] - times[k])/period + 0.5)
        let k = k + 1
      end

      * DELAY FROM THE CLK RISING CROSSING
      let last = times[edges-1]
      let window = last - period
      meas tran tclk when v(clk)=0.9 rise=1 td=$&window
      let delay = last - tclk
      if delay < 0
        let delay = delay + period
      end

      * OUTPUT EDGES, 10 TO 90 PERCENT
      meas tran trise trig v(div) val=0.18 rise=2 targ v(div) val=1.62 rise=2
      meas tran tfall trig v(div) val=1.62 fall=2 targ v(div) val=0.18 fall=2
      let trise = 1e12*trise
      let tfall = 1e12*tfall

      * SUPPLY
      let tfrom = times[1]
      meas tran idiv avg i(Vdiv) from=$&tfrom to=$&last
      let power = -1.8e6*idiv
      let delay = 1e12*delay
      let first = times[0]/period

      echo RESULT f_Hz={$freq} nsel=$code start_V=$start edges=$&edges first_edge_cycles=$&first delay_ps=$&delay power_uW=$&power rise_ps=$&trise fall_ps=$&tfall
      echo COUNTS $&counts
    end
  end
end
.endc
.end
