let d0 = @@@device@@[delvto]
set dsave = "$&d0"
let d1 = d0 + @@dvth@@
alter @@@device@@[delvto] = $&d1
let lo = $tripv - 40m
let hi = $tripv + 40m
let k = 0
while k < 12
  let x = (lo + hi)/2
  let vpx = @@vcm@@ + x/2
  let vnx = @@vcm@@ - x/2
  alter vp dc = $&vpx
  alter vn dc = $&vnx
  tran 0.05n 14n
  meas tran qq find v(q) at=13.9n
  if qq > 0.5*@@vdd@@
    let hi = x
  else
    let lo = x
  end
  let k = k + 1
end
alter @@@device@@[delvto] = $dsave
let shift_@@name@@ = (lo + hi)/2 - $tripv
print shift_@@name@@
