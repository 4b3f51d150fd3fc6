charge pump and loop filter noise at the locked point
* The run gives vset (the settled vctrl) and c0 and c1 (the band's pump code).
.options sparse

* supply and the bias block that feeds the pump
vsup vdd 0 dc {vdd} ac 1
xbias vdd ibcp ibvco ibdiv2 ibdiv16 vdd 0 bias
xlvco ibvco ibvco 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldiv2 ibdiv2 ibdiv2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldiv16 ibdiv16 ibdiv16 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* both sources steered to vctrl, as during the PFD's reset pulse
vup up 0 dc {vdd}
vupb upb 0 dc 0
vdn dn 0 dc {vdd}
vdnb dnb 0 dc 0
vpre preset 0 dc 0
vc0 icp0 0 dc {c0*vdd}
vc1 icp1 0 dc {c1*vdd}
xcp up upb dn dnb vctrl preset icp0 icp1 ibcp vdd 0 charge_pump
vhold vctrl 0 dc {vset}
hpump pump 0 vhold 1

* filter on its own, its vctrl held only through 1 GOhm
xlf fvctrl fmid 0 loop_filter
vfset fset 0 dc {vset}
rfset fset fvctrl 1g noisy=0

.control
set noaskquit
noise v(pump) vsup dec 5 1k 100meg 1
setplot noise1
write pump_noise.raw
noise v(fvctrl) vsup dec 5 1k 100meg 1
setplot noise3
write filter_noise.raw
rusage totcputime
.endc
.end
