let highs = 0
let lows = 0
let k = 0
while k < @@steps@@
  let x = (lo + hi)/2
  let vpx = @@vcm@@ + x/2
  let vnx = @@vcm@@ - x/2
  alter vp dc = $&vpx
  alter vn dc = $&vnx
  tran 0.05n @@stop@@
  meas tran qq find v(q) at=@@read@@
  if qq > 0.5*@@vdd@@
    let hi = x
    let highs = highs + 1
  else
    let lo = x
    let lows = lows + 1
  end
  let k = k + 1
end
* a window that did not hold the trip point is searched again whole
if highs eq 0 or lows eq 0
  let lo = @@full_center@@ - 40m
  let hi = @@full_center@@ + 40m
  let k = 0
  while k < @@full_steps@@
    let x = (lo + hi)/2
    let vpx = @@vcm@@ + x/2
    let vnx = @@vcm@@ - x/2
    alter vp dc = $&vpx
    alter vn dc = $&vnx
    tran 0.05n @@stop@@
    meas tran qq find v(q) at=@@read@@
    if qq > 0.5*@@vdd@@
      let hi = x
    else
      let lo = x
    end
    let k = k + 1
  end
  let retries = retries + 1
end
