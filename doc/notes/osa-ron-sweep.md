# osa: output-range on resistance read low on a ramp

## Failure
The first osa_switch bench swept the output level as a 2 us ramp and divided the voltage across S_FO by the current of the output source. At ss (`signoff sim signoff/linosa.toml osa_switch --corner ss`) it gave ron_fo_max_ohm = 3.67 kohm, below the 5.67 kohm that the same bench read at VCMO with a fixed level. The ramp pushed about 0.33 uA of displacement current through C_H into the same source, against 0.9 uA through the switch.

## Fix
The sweep now holds 13 static levels from VCMO - 0.31 V to VCMO + 0.31 V for 150 ns each and reads the resistance at the end of every level. The maximum is 5.67 kohm at ss, at VCMO.
