# pump_logic failures

## Overlap threshold too long

With 40 kOhm and 20 fF on the delay node, the flag needed 814 ps of up1 and dn1 together at tt (pfd_dev, schematic), against the intended 600 ps. The RC charge sets most of the threshold, so Rd1 was cut to 30 kOhm, which gives 665 ps at tt.

## Threshold spread over corners

The threshold follows res_scale x cap_scale and the gate speed together, so it runs from 419 ps at ff_cold to 1061 ps at ss_hot (pfd_dev, schematic). That still separates the two cases by a wide margin, since up1 and dn1 overlap for at most 53 ps in lock and for about 2.2 ns in the second stable state. A delay capacitor that does not follow cap_scale would narrow the spread and was not tried.
