# pump_logic failures

## Overlap threshold too long

With 40 kOhm and 20 fF on the delay node, the flag needed 814 ps of up1 and dn1 together at tt (pfd_dev, schematic), against the intended 600 ps. The RC charge sets most of the threshold, so Rd1 was cut to 30 kOhm. The threshold still follows res_scale x cap_scale, which puts it about 40% higher at ss_hot and 35% lower at ff_cold than at tt.
