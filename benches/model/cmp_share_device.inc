let d0 = @@@device@@[delvto]
set dsave = "$&d0"
let d1 = d0 + @@dvth@@
alter @@@device@@[delvto] = $&d1
let center = $tripv + @@guess@@
let lo = center - @@width@@
let hi = center + @@width@@
@@bisection@@
alter @@@device@@[delvto] = $dsave
let shift_@@name@@_@@k@@ = (lo + hi)/2 - $tripv
print shift_@@name@@_@@k@@
set shift_@@name@@_@@k@@ = "$&shift_@@name@@_@@k@@"
