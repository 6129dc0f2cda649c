bbpd_mismatch deck: input offset of sixteen samplers with the kit's mismatch
.include header.spice
.include cells.spice

.param MC_MM_SWITCH=1
.include params.spice

* SUPPLY AND SAMP
Vdd vdd 0 {vdd}
Vsamp_in samp_in 0 pulse({vdd} 0 5n 60p 60p 5n 10n)
XMcn samp samp_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcp samp samp_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_samp samp 0 10f

* OFFSET OVER MISMATCH SAMPLES
* The input steps by 2 mV a cycle from -24 mV; a sampler's first 1 is its offset.
.subckt stair_case vdd vss samp out
Bp sp vss V=0.9 + (floor((time - 2n)/10n)*2m - 24m)/2
Bn sn vss V=0.9 - (floor((time - 2n)/10n)*2m - 24m)/2
Rp sp inp 2k
Rn sn inn 2k
Cp inp vss 40f
Cn inn vss 40f
Xdut vdd vss inp inn samp out bbpd
Cl out vss 8f
.ends stair_case
Xm1 vdd 0 samp m1 stair_case
Xm2 vdd 0 samp m2 stair_case
Xm3 vdd 0 samp m3 stair_case
Xm4 vdd 0 samp m4 stair_case
Xm5 vdd 0 samp m5 stair_case
Xm6 vdd 0 samp m6 stair_case
Xm7 vdd 0 samp m7 stair_case
Xm8 vdd 0 samp m8 stair_case
Xm9 vdd 0 samp m9 stair_case
Xm10 vdd 0 samp m10 stair_case
Xm11 vdd 0 samp m11 stair_case
Xm12 vdd 0 samp m12 stair_case
Xm13 vdd 0 samp m13 stair_case
Xm14 vdd 0 samp m14 stair_case
Xm15 vdd 0 samp m15 stair_case
Xm16 vdd 0 samp m16 stair_case

.control
set num_threads=1
option method=trap reltol=1e-4
tran 5p 262n 0 20p
let offsets = vector(16)
let k = 1
while k le 16
  let offsets[k-1] = 99
  let cyc = 0
  while cyc lt 25
    let tread = 9n + cyc*10n
    meas tran bit find v(m$&k) at=$&tread
    if bit gt 0.9
      let offsets[k-1] = cyc*2 - 24 - 1
      break
    end
    let cyc = cyc + 1
  end
  let k = k + 1
end
let mean_mv = mean(offsets)
let sigma_mv = sqrt(mean((offsets - mean_mv)*(offsets - mean_mv)))
let worst_mv = maximum(abs(offsets))
print offsets
echo "offset_mean_mv = $&mean_mv"
echo "offset_sigma_mv = $&sigma_mv"
echo "offset_worst_mv = $&worst_mv"
.endc
.end
