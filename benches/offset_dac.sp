offset_dac: transfer, DNL and leakage with both inputs at 0.65 V

* supply and amplifier inputs
Vdd vdd 0 {vdd}
Vinjp injp 0 0.65
Vinjn injn 0 0.65

* reference branch of the bias block, with an ideal 9 uA sink on vbp
XREFS0 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XREFS1 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XREFS2 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XREFS3 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XREFS4 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XREFS5 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XREFS6 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XREFS7 refmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XREFC0 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XREFC1 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XREFC2 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XREFC3 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XREFC4 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XREFC5 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XREFC6 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XREFC7 vbpc vbpc refmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XREFT vbpc vdd vbp 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Isink vbp 0 9u

* code and polarity decoded into full-swing bit levels
Vcode code 0 0
Vpol pol 0 0
Bsign sign 0 v = v(vdd) * v(pol)
Bd0 d0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bd1 d1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bd2 d2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bd3 d3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bd4 d4 0 v = v(vdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bd5 d5 0 v = v(vdd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

Xdut vdd 0 vbp vbpc sign d5 d4 d3 d2 d1 d0 injp injn offset_dac

.control
set num_threads=1

* sweep all 64 codes at sign 0, then at sign 1
echo "offset_dac: sweeping codes 0 to 63 for both signs"
dc vcode 0 63 1 vpol 0 1 1
let ip = i(vinjp)
let in = i(vinjn)

* split the sweep: sign 0 selects injn, sign 1 selects injp
let sel0 = in[0,63]
let off0 = ip[0,63]
let sel1 = ip[64,127]
let off1 = in[64,127]

* endpoint LSB and full scale, both signs averaged
echo "offset_dac: computing LSB, DNL and leakage"
let lsb0 = (sel0[63] - sel0[0]) / 63
let lsb1 = (sel1[63] - sel1[0]) / 63
let lsb_ua = 1e6 * (lsb0 + lsb1) / 2
let full_scale_ua = 1e6 * (sel0[63] + sel1[63]) / 2

* worst step error over both signs
let dnl0 = abs((sel0[1,63] - sel0[0,62]) / lsb0 - 1)
let dnl1 = abs((sel1[1,63] - sel1[0,62]) / lsb1 - 1)
let dnl_worst_lsb = vecmax(dnl0)
if vecmax(dnl1) > dnl_worst_lsb
  let dnl_worst_lsb = vecmax(dnl1)
end

* current into the unselected input at full scale
let leak_na = 1e9 * abs(off0[63])
if abs(off1[63]) > abs(off0[63])
  let leak_na = 1e9 * abs(off1[63])
end

print lsb_ua
print full_scale_ua
print dnl_worst_lsb
print leak_na
.endc

.end
