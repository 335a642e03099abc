Kasor gain_stage block bench

* supplies, with the cell on a source of its own
vsup vdd 0 {vdd}
vgain vdd_gain 0 {vdd}
iref vdd ib dc 20u

* RGC outputs: RD to vdd, the cascode current as a sink, wire
xrdp vdd inp 0 sky130_fd_pr__res_high_po w=2 l=12.3
xrdn vdd inn 0 sky130_fd_pr__res_high_po w=2 l=12.3
isp inp 0 dc 0.27m
isn inn 0 dc 0.27m
cwp inp 0 40f
cwn inn 0 40f

* photodiode signal on the main side, sunk from inp as light does
iin inp 0 dc 0 ac 1

* loop-gain injection, zero unless a run sets it
ixp 0 inp dc 0 ac 0
ixn 0 inn dc 0 ac 0
iyp 0 outp dc 0 ac 0
iyn 0 outn dc 0 ac 0

x1 inp inn outp outn ib vdd_gain 0 gain_stage

* limiter input and wire
clp outp 0 30f
cln outn 0 30f

.control
save all
op
let vinp = v(inp)
let vinn = v(inn)
let voutp = v(outp)
let voutn = v(outn)
let vtail = v(x1.tail)
let vib = v(ib)
echo "vinp_v = $&vinp"
echo "vinn_v = $&vinn"
echo "voutp_v = $&voutp"
echo "voutn_v = $&voutn"
echo "vtail_v = $&vtail"
echo "vib_v = $&vib"

* transimpedance from the main-side current to outp - outn
ac dec 40 1e5 2e10
let zt = db(v(outp) - v(outn))
let gain = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
meas ac zt_dbohm find zt at=1e6
meas ac gain_a find gain at=1e6
meas ac zt_peak max zt
let vdiff = v(outp) - v(outn)
let polarity = real(vdiff) / mag(vdiff)
meas ac zt_polarity find polarity at=1e6
let zt_3db = zt_dbohm - 3
meas ac bw when zt=zt_3db fall=last
let bw_mhz = bw / 1e6
let peaking_db = zt_peak - zt_dbohm
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"

* Loop gain. The feedback loop lies wholly inside the cell, so no series source can be placed in it from here.
* We inject currents at the input and output pins instead, turn the two impedance runs into the two-port
* admittances, and take the return ratio of the pair (non-reciprocal part y21 - y12) against the feedback
* admittance -y12. The DC loop stays closed. A loop that never reaches unity gain prints 180 degrees.
alter iin acmag=0
foreach sgn -1 1
  alter ixp acmag=1
  alter ixn acmag=$sgn
  ac dec 40 1e5 2e10
  let z11 = (v(inp) + $sgn * v(inn)) / 2
  let z21 = (v(outp) + $sgn * v(outn)) / 2
  set zplot = $curplot
  alter ixp acmag=0
  alter ixn acmag=0
  alter iyp acmag=1
  alter iyn acmag=$sgn
  ac dec 40 1e5 2e10
  let z11 = {$zplot}.z11
  let z21 = {$zplot}.z21
  let z12 = (v(inp) + $sgn * v(inn)) / 2
  let z22 = (v(outp) + $sgn * v(outn)) / 2
  alter iyp acmag=0
  alter iyn acmag=0
  let det = z11 * z22 - z12 * z21
  let y11 = z22 / det
  let y12 = -z12 / det
  let y21 = -z21 / det
  let y22 = z11 / det
  let tloop = (y21 - y12) * (-y12) / (y11 * y22 - y12 * y12)
  let tmag = mag(tloop)
  let tph = 180 / pi * cph(tloop)
  let t0 = tmag[0]
  let pm = 180
  let k = 1
  let n = length(tmag)
  while k < n
    if tmag[k - 1] >= 1
      if tmag[k] < 1
        let frac = (tmag[k - 1] - 1) / (tmag[k - 1] - tmag[k])
        let pm = 180 + tph[k - 1] + frac * (tph[k] - tph[k - 1])
      end
    end
    let k = k + 1
  end
  if $sgn < 0
    set pm_dm = $&pm
    echo "loop_dm_dc = $&t0"
  else
    set pm_cm = $&pm
    echo "loop_cm_dc = $&t0"
  end
end
let pm_dm = $pm_dm
let pm_cm = $pm_cm
let gain_pm = pm_dm
if pm_cm < pm_dm
  let gain_pm = pm_cm
end
echo "gain_pm_dm_deg = $&pm_dm"
echo "gain_pm_cm_deg = $&pm_cm"
echo "gain_pm_deg = $&gain_pm"

* supply current from a short transient
tran 0.05n 20n
meas tran igain avg i(vgain) from=10n to=20n
let idd_ma = -igain * 1000
echo "idd_ma = $&idd_ma"
.endc
.end
