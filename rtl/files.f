rtl/reset_sync.sv
rtl/freq_count.sv
rtl/ref_watch.sv
rtl/lock_detect.sv
rtl/band_search.sv
rtl/regs.sv
rtl/seq.sv
rtl/avequad_ctrl.sv
