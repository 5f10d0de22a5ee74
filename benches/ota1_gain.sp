* ------------------------------------------------------------------------------
* ota1_gain.sp   first OTA, least DC gain over the output range
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies, references and bias
* ==============================================================================

vdda  vdda  0     {vdd}
vddd  vddd  0     {vddd}
ibias vdda  ibias 5u
vcm   cm0   0     {vdd/2}
rcm   cm0   vcm   10

xbias ibias 0 vddd vbp vbpc vbnc vbn vcmi vdda 0 bias

* Integrating phase, held
vp1   p10   0     0
rp1   p10   p1    1k
vp1b  p1b0  0     {vddd}
rp1b  p1b0  p1b   1k
vp2   p20   0     {vddd}
rp2   p20   p2    1k
vp2b  p2b0  0     0
rp2b  p2b0  p2b   1k

* Mode levels
vlow  low0  0     0
rlow  low0  low   1k
vhigh high0 0     {vddd}
rhigh high0 high  1k

* ==============================================================================
* Quiet and fast copies
* ==============================================================================

vidq  dq    0     0
einpq ipq0  vcmi  dq 0  0.5
einnq inq0  vcmi  dq 0 -0.5
rinpq ipq0  inpq  100
rinnq inq0  innq  100
xq    inpq innq outpq outnq vcm vbp vbpc vbnc vbn low high p1 p1b p2 p2b vdda 0 ota1

vidf  df    0     0
einpf ipf0  vcmi  df 0  0.5
einnf inf0  vcmi  df 0 -0.5
rinpf ipf0  inpf  100
rinnf inf0  innf  100
xf    inpf innf outpf outnf vcm vbp vbpc vbnc vbn high low p1 p1b p2 p2b vdda 0 ota1

* Sampling capacitors of the second integrator, 0.2 pF
xcqp  outpq 0     cap_cmim w=11.55u l=11.55u m=1
xcqn  outnq 0     cap_cmim w=11.55u l=11.55u m=1
xcfp  outpf 0     cap_cmim w=11.55u l=11.55u m=1
xcfn  outnf 0     cap_cmim w=11.55u l=11.55u m=1

* The control node keeps the charge that the switched capacitors give it.
* At DC that charge is a level shift of VBN - VCM from the output common
* mode, so a controlled source writes it onto the node.
ecmq  kq    0     value={(v(outpq)+v(outnq))/2 + v(vbn) - v(vcm)}
rcmq  kq    xq.ctrl 1k
ecmf  kf    0     value={(v(outpf)+v(outnf))/2 + v(vbn) - v(vcm)}
rcmf  kf    xf.ctrl 1k

* ==============================================================================
* Measurement
* ==============================================================================

.control
foreach copy q f
  * Input range for -0.4 to +0.4 V at the output
  save outp$copy outn$copy
  dc vid$copy -4m 4m 20u
  let vod = v(outp$copy) - v(outn$copy)
  meas dc vlo when vod=-0.4
  meas dc vhi when vod=0.4
  set low = "$&vlo"
  set high = "$&vhi"

  * Saturation level, the smaller output swing at the ends of the sweep
  meas dc swing_lo find vod at=-4m
  meas dc swing_hi find vod at=4m
  let sat = abs(swing_hi)
  if abs(swing_lo) < sat
    let sat = abs(swing_lo)
  end
  set sat_$copy = "$&sat"

  * Least small-signal gain over that range
  save all
  set least = 1e12
  foreach frac 0 0.0625 0.125 0.1875 0.25 0.3125 0.375 0.4375 0.5 0.5625 0.625 0.6875 0.75 0.8125 0.875 0.9375 1
    let vid = $low + $frac * ($high - $low)
    alter vid$copy dc = vid
    tf v(outp$copy, outn$copy) vid$copy
    let gain = abs(transfer_function)
    if gain < $least
      set least = "$&gain"
    end
    destroy
  end
  let gain_db = db($least)
  set gain_$copy = "$&gain_db"
  alter vid$copy dc = 0
end

echo "gain_quiet_db = $gain_q"
echo "gain_fast_db = $gain_f"
echo "sat_quiet_v = $sat_q"
echo "sat_fast_v = $sat_f"
.endc
.end
