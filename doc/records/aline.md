# A-line records

Written by `make aline` through scripts/record.py, do not edit. Echo SNR of point reflectors from 1 to 15 cm at each gain code, from the model at tt; the records themselves are in build/aline/.

`python3 scripts/aline.py build/signoff/areta.sim.model/spec/model/tt/model.json build/aline doc/aline.png`: passed

```
32db: input noise 9.58 uVrms, SNR 48.6 dB at 1 cm, 0 dB at 4.36 cm
26db: input noise 9.58 uVrms, SNR 52.4 dB at 1 cm, 0 dB at 4.36 cm
22p5db: input noise 9.58 uVrms, SNR 53.0 dB at 1 cm, 0 dB at 4.35 cm
20db: input noise 9.58 uVrms, SNR 53.0 dB at 1 cm, 0 dB at 4.35 cm
```

