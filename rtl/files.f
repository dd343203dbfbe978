rtl/hueds_cdc.sv
rtl/hueds_divider.sv
rtl/hueds_lock.sv
rtl/hueds_ctrl.sv
