# A-line records

Written by `make aline` through scripts/record.py, do not edit. Echo SNR of point reflectors from 1 to 15 cm at each gain code, from the model at tt, as the samples of a 40 MS/s ADC with the noise of the whole bandwidth folded in and its quantisation noise added; the records themselves are in build/aline/.

`python3 scripts/aline.py build/signoff/areta.sim.model/spec/model/tt/model.json build/aline doc/aline.png`: passed

```
ADC: 40 MS/s, 10 bits over 0.3 Vpp about the output's DC level, step 0.293 mV, quantisation noise 84.6 uVrms
model noise from 0.4 MHz to 1600 MHz, folded into 0 to 20 MHz by the sampling

code    in 0.5-15 MHz  out folded  share above 800 MHz  with ADC  gain 10 MHz  at input  0 dB depth
32db        9.58 uV    766.1 uV            0.17 %    770.8 uV        39.46   19.53 uV     3.92 cm
26db        9.58 uV    473.2 uV            0.56 %    480.7 uV        20.17   23.83 uV     3.80 cm
22p5db      9.58 uV    349.9 uV            1.17 %    360.0 uV        13.56   26.55 uV     3.74 cm
20db        9.58 uV    275.1 uV            2.00 %    287.8 uV        10.19   28.23 uV     3.70 cm

echo SNR at the ADC (dB), c: output clipped
depth cm       32db      26db    22p5db      20db
     1.0      43.4c     45.0c     44.2      43.7 
     1.5      37.4      35.7      34.7      34.2 
     2.0      28.9      27.2      26.2      25.7 
     2.5      21.0      19.2      18.3      17.8 
     3.0      13.4      11.6      10.7      10.2 
     3.5       6.0       4.3       3.4       2.8 
     4.0      -1.1      -2.9      -3.8      -4.3 
     4.5      -8.1      -9.9     -10.8     -11.3 
     5.0     -15.1     -16.8     -17.7     -18.3 
     5.5     -21.9     -23.6     -24.6     -25.1 
     6.0     -28.6     -30.4     -31.3     -31.8 
     6.5     -35.3     -37.1     -38.0     -38.5 
     7.0     -42.0     -43.7     -44.7     -45.2 
     7.5     -48.6     -50.3     -51.3     -51.8 
     8.0     -55.1     -56.9     -57.8     -58.3 
     8.5     -61.7     -63.4     -64.3     -64.9 
     9.0     -68.2     -69.9     -70.8     -71.4 
     9.5     -74.6     -76.4     -77.3     -77.8 
    10.0     -81.1     -82.8     -83.8     -84.3 
    10.5     -87.5     -89.2     -90.2     -90.7 
    11.0     -93.9     -95.6     -96.6     -97.1 
    11.5    -100.3    -102.0    -103.0    -103.5 
    12.0    -106.7    -108.4    -109.3    -109.9 
    12.5    -113.0    -114.8    -115.7    -116.2 
    13.0    -119.4    -121.1    -122.0    -122.6 
    13.5    -125.7    -127.4    -128.4    -128.9 
    14.0    -132.0    -133.7    -134.7    -135.2 
    14.5    -138.3    -140.0    -141.0    -141.5 
    15.0    -144.6    -146.3    -147.3    -147.8
```

