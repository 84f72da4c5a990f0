majclk_regs_pkg.sv
sync2.sv
rst_sync.sv
gray_count.sv
ref_watchdog.sv
band_search.sv
gain_trim.sv
lock_detect.sv
seq.sv
regs.sv
majclk_ctrl.sv
