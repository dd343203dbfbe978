.subckt pfd r v en up dn vdd vss
Aadc [r v en] [rd vd end] hueds_adc
Ahigh high pullup
Arinv rd rbd gate_inv
Aretime end rbd null null enq enqb ff
Aupff high rd null clear upd upbd ff
Adnff high vd null clear dnd dnbd ff
Aboth [upd dnd] both gate_and
Aclear [both enqb] clear gate_or
Adac [upd dnd] [up_drv dn_drv] hueds_dac
Rdrv_up up_drv up 100
Rdrv_dn dn_drv dn 100
.model pullup d_pullup
.model ff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model gate_and d_and(rise_delay=40e-12 fall_delay=40e-12)
.model gate_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model gate_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends pfd
