artia transimpedance and bandwidth
.include $ROOT/cells/artia.spice
.include $ROOT/benches/fixture.spice

Xartia vdd 0 iref inp inn outp outn clk en q sign d5 d4 d3 d2 d1 d0 0 0 0 0 0 0 0 0 0 artia

* photodiode signal
Ipd inn inp dc 0 ac 1

* comparator idle, DAC code from the bench
Vclk clk 0 {vdd}
Ven en 0 0
Vsign sign 0 0
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
.csparam vhigh={vdd}

.control
set num_threads=1

* run at code zero, then at full scale
* Both codes print under the same names, so every row takes the worse of the two.
foreach code 0 1
  if $code = 1
    alter @vsign[dc] = $&vhigh
    alter @vd5[dc] = $&vhigh
    alter @vd4[dc] = $&vhigh
    alter @vd3[dc] = $&vhigh
    alter @vd2[dc] = $&vhigh
    alter @vd1[dc] = $&vhigh
    alter @vd0[dc] = $&vhigh
  end

  * report the common modes and bias nets
  op
  echo "code $code operating point"
  print v(inp) v(inn) v(outp) v(outn) v(xartia.vcg) v(xartia.vbn) v(xartia.vbc) v(xartia.vbp)

  * sweep the transimpedance
  ac dec 40 1e5 1e10
  let zt_db = db(abs(v(outp) - v(outn)))
  meas ac zt_at_1mhz find zt_db at=1e6
  let zt_floor = zt_at_1mhz - 3
  meas ac bw_hz when zt_db=zt_floor fall=last
  meas ac peak_dbohm max zt_db
  let zt_dbohm = zt_at_1mhz
  let bw_mhz = bw_hz / 1e6
  let peaking_db = peak_dbohm - zt_at_1mhz
  echo "code $code figures"
  print zt_dbohm bw_mhz peaking_db
end
.endc
.end
