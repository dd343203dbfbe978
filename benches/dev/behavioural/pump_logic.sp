.subckt pump_logic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap vdd vss
Aadc [up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en] [u0 u1 u2 u3 d0 d1 d2 d3 en] hueds_adc
Aup1 [u0 u1 u2 u3] up1d gate_or
Adn1 [d0 d1 d2 d3] dn1d gate_or
Au01 [u0 u1 en] u01 gate_and
Au12 [u1 u2 en] u12 gate_and
Au23 [u2 u3 en] u23 gate_and
Au30 [u3 u0 en] u30 gate_and
Ad01 [d0 d1 en] d01 gate_and
Ad12 [d1 d2 en] d12 gate_and
Ad23 [d2 d3 en] d23 gate_and
Ad30 [d3 d0 en] d30 gate_and
Aup2 [u01 u12 u23 u30] up2d gate_or
Adn2 [d01 d12 d23 d30] dn2d gate_or
Alow low pulldown
Adac [up1d dn1d up2d dn2d low] [up1_drv dn1_drv up2_drv dn2_drv overlap_drv] hueds_dac
Rdrv_up1 up1_drv up1 100
Rdrv_dn1 dn1_drv dn1 100
Rdrv_up2 up2_drv up2 100
Rdrv_dn2 dn2_drv dn2 100
Rdrv_overlap overlap_drv overlap 100
.model pulldown d_pulldown
.model gate_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model gate_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.ends pump_logic
