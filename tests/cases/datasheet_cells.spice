* The cells of bench cell_rsnm
* wl_generator, extracted by Magic
.subckt wl_generator ibias trim0 trim1 trim2 pd vwl vdd vss
C0 vwl vss 1.2f
.ends
* wl_driver
.subckt wl_driver in wl vwl vss
.ends wl_driver
* halfcell
.subckt halfcell in out bl wl vdd vss
.ends halfcell
