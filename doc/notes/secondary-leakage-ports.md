# Secondary leakage read at the wrong ports

## Seen
With the detector in pad_secondary, the leakage bench read the secondary's share at its VSS port, which the detector's current never reaches. Read at the PAD port instead, the pad leakage rose from 26.06 to 27.20 nA at ff_hot (leakage, 1.32 V, 85 C, pad at mid-supply, extracted core, schematic pad), and with the pad at VDD the secondary's share read 54 nA.

## Cause
The detector's off current leaves the cell through RSG into GATE. The PAD port, on the other hand, also carries the gate current of the front-end gate that the benches place on CORE, 1.1 nA at mid-supply and 45 nA with the pad at VDD (operating point of pad_secondary and the load alone, ff, 85 C). That gate stands for the next stage and is no part of the IP.

## Fix
The bench reads the secondary's share as the current that enters the cell at PAD less the current that leaves it at CORE. That counts every path inside the cell, including the detector, and leaves the front-end gate out. The pad leakage then reads 26.08 nA at ff_cold and ff_hot, and 23.65 nA with the pad at VDD, 9.48 nA of it in the secondary cell (same bench, pad_level 1.32 V).
