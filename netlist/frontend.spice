* sampler with its three bootstrapped gate drivers
.subckt frontend VDDA VSS INP INN PP PN TRK TRKB SHT SHTB
xboot_p VDDA VSS TRK TRKB INP GTP bootstrap
xboot_n VDDA VSS TRK TRKB INN GTN bootstrap
xboot_s VDDA VSS SHT SHTB INP GSH bootstrap
xsampler VSS INP INN PP PN GTP GTN GSH sampler

* estimated wiring
xw_pp PP VSS cparasitic c=8f
xw_pn PN VSS cparasitic c=8f
xw_gtp GTP VSS cparasitic c=3f
xw_gtn GTN VSS cparasitic c=3f
xw_gsh GSH VSS cparasitic c=3f
.ends frontend
