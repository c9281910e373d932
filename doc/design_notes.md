# Design notes

Each entry is a failure met while designing, with its cause and the fix taken.

## The source-follower buffer cannot reach the pass gate level at ss_cold

The first simulation was the headroom chain at ss, 1.62 V and -40 C (bench `headroom`, run with `signoff sim signoff/ldo.toml headroom --corner ss_cold`). An 8 mm pfet_01v8 pass device with 0.42 V across it needs its gate at 0.51 V for 50 mA there, and a 10 mm one needs about 0.55 V. A pfet_01v8_lvt source follower of 100/0.5 um at 20 uA has a Vsg of 0.62 V at that corner, so with the gain stage's output no lower than about 0.15 V the gate cannot go below about 0.77 V, where 8 mm carries only 2 mA. A wider pass device does not close the gap, because the current falls by a decade for every 0.1 V of gate drive there.

Cause: a PMOS follower always puts the gate at least one Vsg above the gain stage's lowest output, and the slow, cold pfet threshold is too high for that.

Fix: we took the plan's fallback, an NMOS pull-down driven by the gain stage, in its simplest low-impedance form. The buffer is an NMOS transconductor (nfet_01v8, 2 x 4/1 um) whose drain current is pulled out of a diode-connected replica of the pass finger (4 x 5/0.15 um, 1/400 of the pass). The gate node then sits one replica Vsg below VIN at every corner and load, and its impedance is 1/gm of the replica. The same run shows the chain closing at every corner: the gate reaches 0.51 V at ss_cold for 50 mA with ea_out at 1.07 V, and at ff_hot the pass is held to 1 mA with the gate at 1.79 V and ea_out at 0.44 V. The buffer draws 96 to 218 uA at 50 mA and nothing at no load. Because the buffer inverts, the gain stage takes vfb on the input that lowers ea_out, and Cz returns to vss.
