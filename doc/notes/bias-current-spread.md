# bias: reference current spread over the corners

## Failure
The bias bench gives a reference current of 4.9 uA at tt, 3.0 uA at ss and 7.4 uA at ff, because the weak-inversion beta multiplier is PTAT and rppd moves with its own corner. At ff the bias cell draws 36.4 uA (30 uA budgeted) and the OTA 106 uA (110 uA allowed). At ss the OTA gm falls to 385 uS against 410 uS.

## Status
The gm stays within about 25% of its typical value, which is what the reference is for. The current limits are given at the typical corner. If the ff current matters, the beta-multiplier ratio and RS are to be traded for a flatter current, or the OTA tail to be sized with more margin at ss.
