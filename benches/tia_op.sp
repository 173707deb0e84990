artia operating point and saturation margin
.include $ROOT/cells/artia.spice
.include $ROOT/benches/fixture.spice

Xartia vdd 0 iref inp inn outp outn clk en q sign d5 d4 d3 d2 d1 d0 0 0 0 0 0 0 0 0 0 artia

* photodiode dark
Ipd inn inp dc 0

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

* list the devices held to the margin, as paths under xartia
set nfets = ( xcore.xmcp xcore.xmcn xcore.xmsp xcore.xmsn xcore.xm1p xcore.xm1n xcore.xm2p xcore.xm2n xcore.xmt1 xcore.xm3p xcore.xm3n xcore.xmfp1 xcore.xmfn1 xbias.xmr1 xbias.xm2r xbias.xmr2 xbias.xm3r xbias.xmr3 xbias.xmsink1 xbias.xmbc xbias.xm1d xbias.xmdac )
set pfets = ( xbias.xmpcg xbias.xmpbc xdac.xsrc5_0 xdac.xcas5_0 xdac.xsrc0_0 xdac.xcas0_0 )

* run at code zero, then at full scale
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
  op
  echo "tia_op: code $code"
  print v(inp) v(inn) v(outp) v(outn) v(xartia.vcg) v(xartia.vbn) v(xartia.vbc) v(xartia.vbp)

  * list vds - vdsat of each device, keep the smallest
  let margin_min = 10
  foreach dev $nfets
    let margin = @m.xartia.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xartia.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    let margin_mv = margin * 1000
    echo "margin code $code $dev $&margin_mv mV"
    if margin < margin_min
      let margin_min = margin
    end
  end
  foreach dev $pfets
    let margin = abs(@m.xartia.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xartia.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    let margin_mv = margin * 1000
    echo "margin code $code $dev $&margin_mv mV"
    if margin < margin_min
      let margin_min = margin
    end
  end
  let sat_margin_mv = margin_min * 1000
  print sat_margin_mv
end
.endc
.end
