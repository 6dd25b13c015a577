# osa: S_C dummies over-compensated the pedestal

## Failure
The first S_C driver was a four-inverter chain from PH1N, with the dummy n gates on the first output, the dummy p gates on the second, the main p gates on the third and the main n gates on the fourth. The osa_switch bench at tt (`signoff sim signoff/linosa.toml osa_switch --corner tt`) gave sc_pedestal_mv = +1.65 mV with the dummies against -0.76 mV with them removed, so the dummies made the step on B worse.

The n dummies turned on about 200 ps before the main n device turned off. While S_C was still closed they drew their channel charge from B and H together, and B took its capacitive share of about 70% instead of the half that the half-size rule assumes. Moving the dummy n gate onto the main p gate cut the lead to 25 ps and the pedestal to +0.22 mV, but the p dummy then turned on 18 ps after the main p device turned off (gate levels taken at VCMI - 0.4 V), which breaks the timing rule for S_C.

## Fix
The driver is now a five-inverter chain: dummy p gates on the second output, dummy n gates on the third (doubled in size for a fast rise), main n on the fourth and main p on the fifth. Each dummy turns on ahead of its main device (sc_lead_n_ps = 31, sc_lead_p_ps = 133 at tt), and the pedestal is -0.32 mV against -1.52 mV without dummies at tt, and -0.04 mV against -0.86 mV at ss.
