# Low-threshold latch inputs leak at the fast corner

## What was seen

The first cut of the present comparator had its latch's low-threshold input pfets (8/0.35 um, two fingers each) tied straight to VDD. At ff (1.98 V, 85 C) the comparator drew about 3 uA with CLK low, because the inputs sit at Vgs = 0 while the first stage's drains are reset to VDD, and a low-threshold pfet of that width is not off there.

## Cause

pfet_01v8_lvt is chosen because its threshold lies within the first stage's drop at the VDD common mode, and the same low threshold leaves it conducting at zero gate drive when hot and fast.

## Fix

A clocked 2/0.15 header (MP15) cuts the latch off from VDD while CLK is low. The comparator bench's idle current at ff is 0.097 uA with it (`signoff sim signoff/sylmac.toml comparator --corner ff`).
