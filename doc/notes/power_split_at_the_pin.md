# Power split charged at the pin

## What was seen

The first cut of the power split by block gave blocks that added up to 8.422 pJ per conversion against the supplies' 8.509 pJ, 1.01 % short, so the power_split row missed (`signoff sim signoff/sylmac.toml power --corner tt` at commit e205241). Almost all of the gap lay in the wordline array's VWL energy, 0.703 pJ at the pin against 0.777 pJ from the VWL source.

## Cause

The first cut charged each meter's current at the voltage of the IP's pin, while the supplies' total is charged at the sources, ahead of the datasheet's 200 ohm in VWL and VREF. The wordlines draw VWL in short pulses when they rise, and in those pulses the 200 ohm drops enough voltage to take about a tenth of the VWL energy.

## Fix

Each block is now charged at its supply's source voltage, so the loss in the source impedance counts with the block that draws the current, and the blocks add up to the total to within rounding (commit e34fafd). The loss is outside the IP, but it is part of what the system pays for each conversion.
