Kash load bank, resistance of each code through its switch

.param code=75
vvout vout 0 0.3
vsel_075 sel_075 0 {code == 75 ? vdd : 0}
vsel_150 sel_150 0 {code == 150 ? vdd : 0}
vsel_300 sel_300 0 {code == 300 ? vdd : 0}

xbank vout 0 sel_075 sel_150 sel_300 load_bank

.control
set num_threads=1
save vout i(vvout) xbank.tap_075 xbank.tap_150 xbank.tap_225 xbank.tap_300

* res_xhigh_po can settle on a false operating point of hundreds of volts,
* so every tap must lie between vss and vout before a code is read.
foreach code 75 150 300
  alterparam code = $code
  reset
  op
  print xbank.tap_075 xbank.tap_150 xbank.tap_225 xbank.tap_300
  let off = 0
  let off = off + (v(xbank.tap_075) lt -1m) + (v(xbank.tap_075) gt 0.301)
  let off = off + (v(xbank.tap_150) lt -1m) + (v(xbank.tap_150) gt 0.301)
  let off = off + (v(xbank.tap_225) lt -1m) + (v(xbank.tap_225) gt 0.301)
  let off = off + (v(xbank.tap_300) lt -1m) + (v(xbank.tap_300) gt 0.301)
  if off > 0
    echo "bank_ratio: false operating point for code $code, a tap lies outside 0 to 0.3 V"
    quit 1
  end
  let r = 0.3/(-i(vvout))/1e6
  set r$code = "$&r"
end

let r075 = $r75
let r150 = $r150
let r300 = $r300
let error_150_pct = 100*abs(r150/r075/2 - 1)
let error_300_pct = 100*abs(r300/r075/4 - 1)
let ratio_error_pct = error_150_pct + (error_300_pct - error_150_pct)*(error_300_pct gt error_150_pct)
print r075 r150 r300 error_150_pct error_300_pct ratio_error_pct
.endc

.end
