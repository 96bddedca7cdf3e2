gopburst transconductor: gm, offset, linearity at 12 MHz, supply, trim gain, output admittance, start-up

* gb_ota loaded by the rectifier pair (outa to xa, outb to xb through 0 V sources that read the
* output currents), inputs from 2.1 V sines through 200 Ohm per side, 15 uA trims and 10 uA bias
* lines from ideal sources, vb1 = 1.95 V, vlift = 0.45 V, irect at vdd - 0.04 V. The bias and trim
* sources hang on their own copy of the supply, so i(vdda) is the block's own current.
* A second copy, xlow, has its outputs held at 1.15 V by voltage sources: it gives the
* transconductor's own gm, compression and output admittance, free of the rectifier.

* gear: trapezoidal integration rings from step to step on the output currents here
.option method=gear

.param fburst=12e6 vcm=2.1
.param amp=0 itrim=15u ibon=10u tstep=0
.param acin=1 acya=0 acyb=0

* ---- supplies ----
vdda vdda 0 {vdd}
vsrc vsrc 0 {vdd}
vdd2 vdd2 0 {vdd}

* ---- inputs: amp = 0.5 is 2 Vpp differential ----
vcm cm 0 {vcm}
vinp gpx cm dc 0 ac {0.5*acin} sin(0 {amp} {fburst})
vinn gnx cm dc 0 ac {-0.5*acin} sin(0 {-amp} {fburst})
rsp gpx gp 200
rsn gnx gn 200

* ---- bias lines and trims (tstep = 1: all off until a step at 10 ns) ----
ib1 vsrc ib1 pwl(0 {ibon*(1-tstep)} 10n {ibon*(1-tstep)} 11n {ibon})
ib2 vsrc ib2 pwl(0 {ibon*(1-tstep)} 10n {ibon*(1-tstep)} 11n {ibon})
ib3 vsrc ib3 pwl(0 {ibon*(1-tstep)} 10n {ibon*(1-tstep)} 11n {ibon})
ib4 vsrc ib4 pwl(0 {ibon*(1-tstep)} 10n {ibon*(1-tstep)} 11n {ibon})
itra vsrc trima pwl(0 {itrim*(1-tstep)} 10n {itrim*(1-tstep)} 11n {itrim})
itrb vsrc trimb pwl(0 {itrim*(1-tstep)} 10n {itrim*(1-tstep)} 11n {itrim})

* ---- device under test with the rectifier load ----
xota vdda 0 gp gn outa outb trima trimb ib1 ib2 ib3 ib4 vdda gb_ota
vma outa xa 0
vmb outb xb 0
xrect xa xb irect vb1 vlift 0 gb_rect_pair
vir irect 0 {vdd-0.04}
vvb1 vb1 0 1.95
vvl vlift 0 0.45

* ---- copy with its outputs held at the rest level ----
rlp gpx lgp 200
rln gnx lgn 200
il1 vsrc lb1 {ibon}
il2 vsrc lb2 {ibon}
il3 vsrc lb3 {ibon}
il4 vsrc lb4 {ibon}
ilta vsrc lta {itrim}
iltb vsrc ltb {itrim}
xlow vdd2 0 lgp lgn louta loutb lta ltb lb1 lb2 lb3 lb4 vdd2 gb_ota
vya louta 0 dc 1.15 ac {acya}
vyb loutb 0 dc 1.15 ac {acyb}

.save i(vma) i(vmb) i(vdda) i(vya) i(vyb) v(outa) v(trima) v(xota.folda)
.save @m.xota.xmpca.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmpca.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xota.xmpcb.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmpcb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xota.xmnca.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmnca.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xota.xmncb.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmncb.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xota.xmnma_0.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmnma_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xota.xmnmb_0.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmnmb_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xota.xmsa10.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmsa10.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xota.xmsb10.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmsb10.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xota.xmptca0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmptca0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xota.xmptcb0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmptcb0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xota.xmpta0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmpta0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xota.xmptb0.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xota.xmptb0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.save @m.xota.xmta10.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmta10.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xota.xmtb10.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmtb10.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xota.xmtca_0.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmtca_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xota.xmtcb_0.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmtcb_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xota.xmia1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmia1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xota.xmib1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xota.xmib1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

.control
set noaskquit
let tper = 1/12e6
let tstop = 6*tper
let tm0 = 4*tper
set tstop = "$&tstop"
set tm0 = "$&tm0"

* ======== small signal ========
* gm: 1 V differential at the inputs; per output, xlow's outputs held, and into the rectifier
alterparam acin=1
alterparam acya=0
alterparam acyb=0
reset
ac lin 1 1e3 1e3
let x = 1e6*real(i(vya))
set gm_low = "$&x"
let x = -1e6*real(i(vyb))
set gm_low_b = "$&x"
let x = 1e6*real(i(vma))
set gm_rect = "$&x"
ac lin 1 12e6 12e6
let x = 1e6*abs(i(vya))
set gm_low_12m = "$&x"
* output admittance of xlow: outa +1 V with outb -1 V (the outputs move in opposite senses in use)
alterparam acin=0
alterparam acya=1
alterparam acyb=-1
reset
ac lin 1 1e3 1e3
let x = -1e-6/real(i(vya))
set rout = "$&x"
ac lin 1 12e6 12e6
let x = -1e15*imag(i(vya))/(2*pi*12e6)
set cout = "$&x"
* single-ended: outb held at its rest level
alterparam acyb=0
reset
ac lin 1 12e6 12e6
let x = -1e15*imag(i(vya))/(2*pi*12e6)
set cout_se = "$&x"
alterparam acya=0
alterparam acin=1

* ======== quiet: offsets, supply, rest levels ========
alterparam amp=0
reset
tran 0.1n $tstop 0 0.1n
meas tran off_a avg i(vma) from=$tm0 to=$tstop
meas tran off_b avg i(vmb) from=$tm0 to=$tstop
meas tran idd avg i(vdda) from=$tm0 to=$tstop
meas tran v_x avg v(outa) from=$tm0 to=$tstop
meas tran v_trim avg v(trima) from=$tm0 to=$tstop
meas tran v_fold avg v(xota.folda) from=$tm0 to=$tstop
set off_a = "$&off_a"
set off_b = "$&off_b"
set idd = "$&idd"
set v_x = "$&v_x"
set v_trim = "$&v_trim"
set v_fold = "$&v_fold"

* ======== 0.25 Vpp, then 2 Vpp, at 12 MHz ========
foreach k 1 2
  if $k = 1
    alterparam amp=0.0625
  else
    alterparam amp=0.5
  end
  reset
  tran 0.05n $tstop 0 0.05n
  meas tran amax max i(vma) from=$tm0 to=$tstop
  meas tran amin min i(vma) from=$tm0 to=$tstop
  meas tran bmax max i(vmb) from=$tm0 to=$tstop
  meas tran bmin min i(vmb) from=$tm0 to=$tstop
  meas tran lmax max i(vya) from=$tm0 to=$tstop
  meas tran lmin min i(vya) from=$tm0 to=$tstop
  meas tran mean_a avg i(vma) from=$tm0 to=$tstop
  meas tran mean_b avg i(vmb) from=$tm0 to=$tstop
  meas tran xmax max v(outa) from=$tm0 to=$tstop
  meas tran xmin min v(outa) from=$tm0 to=$tstop
  meas tran lmean avg i(vya) from=$tm0 to=$tstop
  let ldev = abs(i(vya) - lmean)
  meas tran labs avg ldev from=$tm0 to=$tstop
  set absl$k = "$&labs"
  let x = (amax-amin)/2
  set pka$k = "$&x"
  let x = (bmax-bmin)/2
  set pkb$k = "$&x"
  let x = (lmax-lmin)/2
  set pkl$k = "$&x"
  let x = mean_a - $off_a
  set sha$k = "$&x"
  let x = mean_b - $off_b
  set shb$k = "$&x"
  set xmax$k = "$&xmax"
  set xmin$k = "$&xmin"
end

* third harmonic of xlow's output at 2 Vpp, by correlation over the last two periods
let ph = 2*pi*12e6*time
let c1 = i(vya)*cos(ph)
let s1 = i(vya)*sin(ph)
let c3 = i(vya)*cos(3*ph)
let s3 = i(vya)*sin(3*ph)
meas tran ic1 integ c1 from=$tm0 to=$tstop
meas tran is1 integ s1 from=$tm0 to=$tstop
meas tran ic3 integ c3 from=$tm0 to=$tstop
meas tran is3 integ s3 from=$tm0 to=$tstop
let x = 20*log10(sqrt(ic3^2+is3^2)/sqrt(ic1^2+is1^2))
set hd3 = "$&x"

* saturation margins during 2 Vpp: vds - vdsat, least over the last two periods (pMOS as magnitudes)
let tw = (time ge $tm0)
let big = 10*(1-tw)
let m_pc = vecmin(abs(@m.xota.xmpca.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmpca.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) + big)
let x = vecmin(abs(@m.xota.xmpcb.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmpcb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) + big)
let m_pc = m_pc*(m_pc le x) + x*(m_pc gt x)
let m_nc = vecmin(@m.xota.xmnca.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xota.xmnca.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + big)
let x = vecmin(@m.xota.xmncb.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xota.xmncb.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + big)
let m_nc = m_nc*(m_nc le x) + x*(m_nc gt x)
let m_mid = vecmin(@m.xota.xmnma_0.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xota.xmnma_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + big)
let x = vecmin(@m.xota.xmnmb_0.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xota.xmnmb_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + big)
let m_mid = m_mid*(m_mid le x) + x*(m_mid gt x)
let m_sink = vecmin(@m.xota.xmsa10.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xota.xmsa10.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + big)
let x = vecmin(@m.xota.xmsb10.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xota.xmsb10.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + big)
let m_sink = m_sink*(m_sink le x) + x*(m_sink gt x)
let m_topc = vecmin(abs(@m.xota.xmptca0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmptca0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) + big)
let x = vecmin(abs(@m.xota.xmptcb0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmptcb0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) + big)
let m_topc = m_topc*(m_topc le x) + x*(m_topc gt x)
let m_top = vecmin(abs(@m.xota.xmpta0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmpta0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) + big)
let x = vecmin(abs(@m.xota.xmptb0.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xota.xmptb0.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) + big)
let m_top = m_top*(m_top le x) + x*(m_top gt x)
let m_tail = vecmin(@m.xota.xmta10.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xota.xmta10.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + big)
let x = vecmin(@m.xota.xmtb10.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xota.xmtb10.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + big)
let m_tail = m_tail*(m_tail le x) + x*(m_tail gt x)
let m_tailc = vecmin(@m.xota.xmtca_0.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xota.xmtca_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + big)
let x = vecmin(@m.xota.xmtcb_0.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xota.xmtcb_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + big)
let m_tailc = m_tailc*(m_tailc le x) + x*(m_tailc gt x)
let m_in = vecmin(@m.xota.xmia1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xota.xmia1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + big)
let x = vecmin(@m.xota.xmib1.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xota.xmib1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] + big)
let m_in = m_in*(m_in le x) + x*(m_in gt x)
let x = 1e3*m_pc
set sat_pcas = "$&x"
let x = 1e3*m_nc
set sat_ncas = "$&x"
let x = 1e3*m_mid
set sat_mid = "$&x"
let x = 1e3*m_sink
set sat_sink = "$&x"
let x = 1e3*m_topc
set sat_topc = "$&x"
let x = 1e3*m_top
set sat_top = "$&x"
let x = 1e3*m_tail
set sat_tail = "$&x"
let x = 1e3*m_tailc
set sat_tailc = "$&x"
let x = 1e3*m_in
set sat_in = "$&x"

* ======== trim gain: 20 uA and 10 uA into both trim nodes, quiet ========
alterparam amp=0
alterparam itrim=20u
reset
tran 0.1n 300n 0 0.1n
meas tran t20a avg i(vma) from=200n to=300n
meas tran t20b avg i(vmb) from=200n to=300n
set t20a = "$&t20a"
set t20b = "$&t20b"
alterparam itrim=10u
reset
tran 0.1n 300n 0 0.1n
meas tran t10a avg i(vma) from=200n to=300n
meas tran t10b avg i(vmb) from=200n to=300n
set t10a = "$&t10a"
set t10b = "$&t10b"

* ======== power-down: all bias lines and trims at 0 ========
alterparam itrim=0
alterparam ibon=0
reset
tran 1n 300n 0 1n
meas tran ipd avg i(vdda) from=200n to=300n
set ipd = "$&ipd"

* ======== start-up: bias lines step on at 10 ns, trims at 15 uA, quiet ========
alterparam itrim=15u
alterparam ibon=10u
alterparam tstep=1
reset
tran 0.5n 2u 0 0.5n
meas tran fin_a avg i(vma) from=1.5u to=1.9u
meas tran fin_dd avg i(vdda) from=1.5u to=1.9u
let early = (time le 1.9u)
let late_a = time*(abs(i(vma) - fin_a) gt 0.5u)*early
let late_dd = time*(abs(i(vdda) - fin_dd) gt 0.01*abs(fin_dd))*early
let x = 1e9*(vecmax(late_a) - 10n)
set settle_out = "$&x"
let x = 1e9*(vecmax(late_dd) - 10n)
set settle_dd = "$&x"

* ======== figures ========
echo "gm_ua_per_v = $gm_low"
echo "gm_b_ua_per_v = $gm_low_b"
echo "gm_12mhz_ua_per_v = $gm_low_12m"
echo "gm_rect_rest_ua_per_v = $gm_rect"
let x = 1e6*$pka2
echo "peak_a_2vpp_ua = $&x"
let x = 1e6*$pkb2
echo "peak_b_2vpp_ua = $&x"
let x = 100*($pka2/(8*$pka1)-1)
echo "lin_a_pct = $&x"
let x = 100*($pkb2/(8*$pkb1)-1)
echo "lin_b_pct = $&x"
let x = 100*($pkl2/(8*$pkl1)-1)
echo "lin_lowz_pct = $&x"
echo "hd3_lowz_db = $hd3"
* Compression of xlow's output at 2 Vpp against eight times 0.25 Vpp: at the
* crest, which peak mode holds, and over the rectified period, which the
* integrator sums (DR-28).
let x = 100*(1 - $pkl2/(8*$pkl1))
echo "compression_crest_pct = $&x"
let x = 100*(1 - $absl2/(8*$absl1))
echo "compression_integral_pct = $&x"
let x = 1e6*$sha2
echo "mean_shift_a_2vpp_ua = $&x"
let x = 1e6*$shb2
echo "mean_shift_b_2vpp_ua = $&x"
let x = 1e6*$off_a
echo "offset_a_ua = $&x"
let x = 1e6*$off_b
echo "offset_b_ua = $&x"
let x = -1e6*$idd
echo "supply_ua = $&x"
let x = ( $t20a - $t10a )/10e-6
echo "trim_gain = $&x"
let x = ( $t20b - $t10b )/10e-6
echo "trim_gain_b = $&x"
echo "rout_mohm = $rout"
echo "cout_ff = $cout"
echo "cout_se_ff = $cout_se"
echo "v_rest_v = $v_x"
echo "v_trim_v = $v_trim"
echo "v_fold_v = $v_fold"
echo "x_max_2vpp_v = $xmax2"
echo "x_min_2vpp_v = $xmin2"
echo "sat_pcas_mv = $sat_pcas"
echo "sat_ncas_mv = $sat_ncas"
echo "sat_mid_mv = $sat_mid"
echo "sat_sink_mv = $sat_sink"
echo "sat_topc_mv = $sat_topc"
echo "sat_top_mv = $sat_top"
echo "sat_tail_mv = $sat_tail"
echo "sat_tailc_mv = $sat_tailc"
echo "sat_in_mv = $sat_in"
let x = -1e6*$ipd
echo "pd_current_ua = $&x"
echo "settle_out_ns = $settle_out"
echo "settle_supply_ns = $settle_dd"
.endc
.end
