* SAR quantizer, thresholds and levels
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

* test points, one each conversion, changed in the middle of ph3
* 0-29: a quarter step below and above each threshold, y alone on u, x1 or x2
* 30-35: mid-code points, 36-45: near zero for the comparator offset
bidx idx 0 v = floor((time + 30n)/100n)
* give the simulator a breakpoint where each test point changes
vmark mark 0 pulse(0 1 69.9n 0.2n 0.2n 49.8n 100n)
bhalf half 0 v = floor(v(idx)/2)
bodd odd 0 v = v(idx) - 2*v(half)
bsel sel 0 v = v(idx) - 3*floor(v(idx)/3)
bmid mid 0 v = v(idx) - 30
bq q 0 v = v(idx) - 36
bthr ythr 0 v = (2*(v(half) - 7) + v(odd) - 0.5)/15
bkmid kmid 0 v = 3*(v(mid) > 0.5) + 4*(v(mid) > 1.5) + (v(mid) > 2.5) + 4*(v(mid) > 3.5) + 3*(v(mid) > 4.5)
bymid ymid 0 v = (2*v(kmid) - 15)/15
byoff yoff 0 v = (2*(v(q) > 4.5) - 1)*4*pow(0.5, (v(q) < 4.5)*v(q) + (v(q) > 4.5)*(9 - v(q)))/200
by yfs 0 v = (v(idx) < 29.5)*v(ythr) + (v(idx) > 29.5)*(v(idx) < 35.5)*v(ymid) + (v(idx) > 35.5)*v(yoff)
bu ufs 0 v = (v(idx) < 29.5)*(v(sel) < 0.5)*v(yfs) + (v(idx) > 29.5)*v(yfs)/2
bx1 x1fs 0 v = (v(idx) < 29.5)*(v(sel) > 0.5)*(v(sel) < 1.5)*v(yfs)/2 + (v(idx) > 29.5)*v(yfs)/8
bx2 x2fs 0 v = (v(idx) < 29.5)*(v(sel) > 1.5)*v(yfs) + (v(idx) > 29.5)*v(yfs)/4

* inputs at vcm +- 0.4 V a unit of FS, 100 ohm sources
bup usp 0 v = 0.9 + 0.4*v(ufs)
bun usn 0 v = 0.9 - 0.4*v(ufs)
rup usp vinp 100
run usn vinn 100
* 100 ohm stands in for the ring amplifier output impedance
bx1p x1sp 0 v = 0.9 + 0.4*v(x1fs)
bx1n x1sn 0 v = 0.9 - 0.4*v(x1fs)
rx1p x1sp x1p 100
rx1n x1sn x1n 100
bx2p x2sp 0 v = 0.9 + 0.4*v(x2fs)
bx2n x2sn 0 v = 0.9 - 0.4*v(x2fs)
rx2p x2sp x2p 100
rx2n x2sn x2n 100

xsar vinp vinn x1p x1n x2p x2n vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph3 ph3_b
+ d3 d2 d1 d0 rdy vdda vssa sar

* controller input and bridge, estimate
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
crdy rdy 0 10f

* The comparator's decisive signal is below what the step control keeps at the default trtol
* of 7, which resolved up to 32 of the 46 conversions wrongly. With trtol = 1 the step control
* alone gives the codes of a forced 50 ps step at all 36 threshold and mid-code points, at every
* corner and temperature, in about half the time.
.option trtol=1

.control
set num_threads=1
save v(sup) v(d3) v(d2) v(d1) v(d0) v(rdy) v(yfs)
tran 1n 4600n

* read every conversion
meas tran vddv find v(sup) at=1n
let vmid = vddv/2
let vlow = 0.1*vddv
let vhigh = 0.9*vddv
compose kmid values 0 3 7 8 12 15
let code_errors = 0
let rail_errors = 0
let unfinished = 0
let done_ns = 0
let low_mv = -1000
let high_mv = 1000
let n = 0
while n lt 46
  let t0 = n*100e-9
  let tend = t0 + 59.1e-9
  let tcap = t0 + 63.5e-9
  let trise = t0 + 20.35e-9
  let codes = vector(2)
  let j = 0
  while j lt 2
    if j eq 0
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
  meas tran y find v(yfs) at=$&tcap

  * expected code
  if n lt 30
    let expect = 0
    let m = 0
    while m lt n
      let m = m + 2
      let expect = expect + 1
    end
  else
    if n lt 36
      let expect = kmid[n - 30]
    else
      let expect = code
      let ymv = y*200
      if code lt 8
        if ymv gt low_mv
          let low_mv = ymv
        end
      else
        if ymv lt high_mv
          let high_mv = ymv
        end
      end
    end
  end
  if code ne expect
    let code_errors = code_errors + 1
  end

  * time from ph2 to ready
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
  echo conversion $&n y $&y code $&code expected $&expect
  let n = n + 1
end

* comparator offset, referred to the top plates
let offset_bracketed = 0
if low_mv lt high_mv
  if low_mv gt -999
    if high_mv lt 999
      let offset_bracketed = 1
      let offset_mv = (low_mv + high_mv)/2
      let offset_resolution_mv = high_mv - low_mv
    end
  end
end

echo code_errors = $&code_errors
echo rail_errors = $&rail_errors
echo unfinished = $&unfinished
if unfinished lt 46
  echo done_ns = $&done_ns
end
echo offset_bracketed = $&offset_bracketed
if offset_bracketed eq 1
  echo offset_mv = $&offset_mv
  echo offset_resolution_mv = $&offset_resolution_mv
end
.endc
.end
