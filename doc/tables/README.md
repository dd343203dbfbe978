# Device tables

These files hold gm/ID sweeps of nmos_lvt and pmos_lvt (nfin 1 to 4, l = 20 nm and 40 nm, gate from 0 to VDD in 25 mV steps at half VDD on the drain, pmos figures as magnitudes) and fan-out-of-1 and fan-out-of-4 delays of an lvt inverter at l = 20 nm, one file per device, length and corner. They come from ngspice runs of the PDK models at tt, ss_hot and ff_cold, and the delay chains carry the 0.15 fF wire load on every node as the cells do. They are generated, never edited, by `make tables`, which runs:

```
python3 -m benches.tables --corner all --out doc/tables
```
