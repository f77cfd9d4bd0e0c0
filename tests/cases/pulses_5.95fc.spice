* photodiode pulses of 5.95 fC at 2.0 GHz, written by python -m potlock.benches.pulses
* Triangles of 10 ps half-max width on a 20 ps base, peak 0.595 mA.
* A current PWL rejects the repeat option r=, so a repeating PWL voltage drives a VCCS.
Vshape shape 0 PWL(0 0 10p 1 20p 0 500p 0) r=0
Gphoto 0 in shape 0 0.000595
