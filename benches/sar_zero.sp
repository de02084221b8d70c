* SAR quantizer, zero input
.include ../cells/sar.spice

* supplies and bench reference
vsup sup 0 {vdd}
rsup sup vdda 1
vss vssa 0 0
vrp refp 0 1.3
rrp refp vrefp 50
vcmsrc cmsrc 0 0.9
rcm cmsrc vcm 50
vrn refn 0 0.5
rrn refn vrefn 50

* phases, 100 ns period, 0.3 ns edges, 1 ns apart
vp1 p1s 0 pulse({vdd} 0 18.9n 0.3n 0.3n 81.3n 100n)
vp1b p1bs 0 pulse(0 {vdd} 18.9n 0.3n 0.3n 81.3n 100n)
vp1e p1es 0 pulse({vdd} 0 18.4n 0.3n 0.3n 81.8n 100n)
vp1eb p1ebs 0 pulse(0 {vdd} 18.4n 0.3n 0.3n 81.8n 100n)
vp2 p2s 0 pulse(0 {vdd} 20.2n 0.3n 0.3n 38.4n 100n)
vp2b p2bs 0 pulse({vdd} 0 20.2n 0.3n 0.3n 38.4n 100n)
vp3 p3s 0 pulse(0 {vdd} 60.2n 0.3n 0.3n 38.4n 100n)
vp3b p3bs 0 pulse({vdd} 0 60.2n 0.3n 0.3n 38.4n 100n)
rp1 p1s ph1 100
rp1b p1bs ph1_b 100
rp1e p1es ph1e 100
rp1eb p1ebs ph1e_b 100
rp2 p2s ph2 100
rp2b p2bs ph2_b 100
rp3 p3s ph3 100
rp3b p3bs ph3_b 100

* inputs at zero, 100 ohm sources
vu usrc 0 0.9
rup usrc vinp 100
run usrc vinn 100
* 100 ohm stands in for the ring amplifier output impedance
vx1 x1src 0 0.9
rx1p x1src x1p 100
rx1n x1src x1n 100
vx2 x2src 0 0.9
rx2p x2src x2p 100
rx2n x2src x2n 100

xsar vinp vinn x1p x1n x2p x2n vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b
+ d3 d2 d1 d0 rdy vdda vssa sar

* controller input and bridge, estimate
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
crdy rdy 0 10f

.control
set num_threads=1
save v(sup) v(d3) v(d2) v(d1) v(d0) v(rdy) v(ph2) i(vsup) i(vrp) i(vrn) i(vcmsrc)
tran 50p 300n

* convert three times
let ncycles = 3
meas tran vddv find v(sup) at=1n
let vmid = vddv/2
let vlow = 0.1*vddv
let vhigh = 0.9*vddv
let bad_codes = 0
let rail_errors = 0
let unfinished = 0
let done_ns = 0
let k = 0
while k lt ncycles
  let t0 = k*100e-9
  let tend = t0 + 59.1e-9
  let tcap = t0 + 63.5e-9
  let trise = t0 + 20.35e-9
  let codes = vector(2)
  let j = 0
  while j lt 2
    if j = 0
      let tm = tend
    else
      let tm = tcap
    end
    meas tran dv3 find v(d3) at=$&tm
    meas tran dv2 find v(d2) at=$&tm
    meas tran dv1 find v(d1) at=$&tm
    meas tran dv0 find v(d0) at=$&tm
    let dv = vector(4)
    let dv[0] = dv3
    let dv[1] = dv2
    let dv[2] = dv1
    let dv[3] = dv0
    let i = 0
    while i lt 4
      if dv[i] gt vlow
        if dv[i] lt vhigh
          let rail_errors = rail_errors + 1
        end
      end
      let i = i + 1
    end
    let codes[j] = 8*(dv3 gt vmid) + 4*(dv2 gt vmid) + 2*(dv1 gt vmid) + (dv0 gt vmid)
    let j = j + 1
  end
  if codes[0] ne codes[1]
    let rail_errors = rail_errors + 1
  end
  let code = codes[1]
  if code lt 7
    let bad_codes = bad_codes + 1
  end
  if code gt 8
    let bad_codes = bad_codes + 1
  end
  let tready = -1
  meas tran tready when v(rdy)=$&vmid rise=1 td=$&trise
  if tready gt trise
    if tready lt tend
      let dn = (tready - trise)*1e9
      if dn gt done_ns
        let done_ns = dn
      end
    else
      let unfinished = unfinished + 1
    end
  else
    let unfinished = unfinished + 1
  end
  echo conversion $&k code $&code
  let k = k + 1
end

* supply and reference power, last conversion
meas tran isup avg i(vsup) from=200n to=300n
meas tran irp avg i(vrp) from=200n to=300n
meas tran irn avg i(vrn) from=200n to=300n
meas tran icm avg i(vcmsrc) from=200n to=300n
let power_uw = -1e6*(vddv*isup + 1.3*irp + 0.5*irn + 0.9*icm)

echo code = $&code
echo bad_codes = $&bad_codes
echo rail_errors = $&rail_errors
echo unfinished = $&unfinished
if unfinished lt ncycles
  echo done_ns = $&done_ns
end
echo power_uw = $&power_uw
.endc
.end
