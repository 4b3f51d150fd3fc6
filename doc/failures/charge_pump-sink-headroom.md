# UP/DN mismatch at the ends of the vctrl range

The first cut had 0.42 % of mismatch at tt, but 5.0 % at ss_hot and 4.6 % at ff_cold. At ss_hot the worst point inside the 0.3 to 0.84 V compliance range was 3.2 % at 0.3 V (256 uA up against 265 uA down). The 5.0 % lies at 0.9 V, where the up source has only 0.2 V left at 1.14 V.

At 0.3 V at ss_hot the 8 um by 2 um sink units were out of saturation, so each gave 44 uA instead of 50 uA and followed its drain voltage. The replica's dn drain sat 11 mV below the pump's, which is enough to move the current by about 2 %, and the amplifier offset (4.8 mV) added 1 %. At ff_cold the amplifier offset of 13.5 mV alone gave 2.7 % (see `charge_pump-replica-current-into-vctrl.md`).

The sinks, the bias diode and the replica sink are now 16 um by 2 um, and the tails mirrored from ibias are 6.4 um wide to keep their 20 uA. With the 20 kOhm replica resistor and the longer amplifier pair, the scratch DC deck (`build/charge_pump/exp/dc.sp`, code 2) gave at most 0.39 % at tt, 1.41 % at ss_hot and 1.60 % at ff_cold. Lengthening the NMOS pair to 1.5 um and its PMOS load to 2 um as well was tried and dropped, because the NMOS pair then lost headroom and the mismatch reached 4.9 % at 0.84 V at tt.
