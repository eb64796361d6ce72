# diptune datasheet

diptune is a second-order bandpass filter centred on 38 kHz with 20 dB of gain, which tunes itself at power-up. Its centre frequency is set by the tail current of two OTAs, which a 6-bit DAC on a fixed base of 32 units controls, so f0 is proportional to (32 + code). A calibration turns the filter into a relay oscillator, counts eight of its periods against the 1 MHz clock and finds the code by successive approximation. The code is then held until the next calibration.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 1 uA reference current, sunk by the IP |
| inp | input | filter input, AC-coupled by C1, 20 mV peak nominal, source resistance 1 kOhm or less |
| out | output | filter output, DC at VCM, load 1 pF |
| vcm | output | mid-rail reference, for probing only |
| clk | input | 1 MHz |
| rst_n | input | asynchronous reset, active low |
| cal_en | input | a rising edge starts a calibration |
| target[9:0] | input | count of clock cycles over 8 periods of the wanted f0 (211 for 38.0 kHz) |
| code[5:0] | output | latched code |
| cal_done | output | calibration finished, output settled |
| cal_range | output | the target lies outside the tuning range, and code 0 or 63 is held |
| cal_fault | output | no oscillation was found, and code 32 is held |

## Normal operation

In normal mode OTA1 integrates the difference between OUT and VCM onto node A, which C1 (20 pF) couples to inp. OTA2 compares A with the tap of the R2-R1 string from OUT to VCM and drives C2 (18 pF) at OUT. With Gm the transconductance of each OTA at the chosen code,

    w0 = Gm / sqrt(C1 C2)      H0 = Gm Rt / (Gm R1 + 1 + Go Rt + Gm^2 Rs Rt)      Q = H0 sqrt(C2/C1)

where Rt = R1 + R2, Go is the OTAs' output conductance referred to OUT and Rs the source resistance at inp. OTA1's output current returns through C1 into the source, which is the Gm^2 Rs term. At 1 kOhm it costs about 0.4 dB of gain against a 50 ohm source, and a source above 1 kOhm is not supported.

OTA1 takes VCM through a 10 MOhm, 18 pF low-pass, so that no current on VCM reaches its reference input. The R string is a compensated divider. R2 is a distributed RC line at 38 kHz, and two cmim capacitors across it bring the tap within 2 mrad of OUT at the typical corner.

## Calibration

A rising edge on `cal_en` starts a calibration. The logic sets the oscillation mode at code 32, which opens the damping path and connects OTA2's inverting input to the relay node K. C1 is switched from inp to VCM at the same time, so the input is disconnected from the filter and a signal on it cannot pull the oscillation. For the first 4 clock cycles K is held about 50 mV below VCM (the kick), which starts the oscillation. The comparator then compares OUT with VCM and sets K to VCM - a while OUT is high and VCM + a while it is low, a feedback in phase with OUT whose only loss is the R string.

For each bit from b5 down, the logic discards 2 comparator periods and counts clock cycles over the next 8. A count above the target means the filter is slow, so the bit is kept. After b0 the logic compares the counts of the two codes that bracket the target, latches the nearer, and restores normal mode. `cal_done` rises 0.5 ms later, when the ring-down of the restore is below 1 mV.

| case | code held | status |
|---|---|---|
| target inside the range | nearest code | cal_done |
| filter slow at code 63 | 63 | cal_done, cal_range |
| filter fast at code 0 | 0 | cal_done, cal_range |
| no comparator edge for 150 cycles, twice | 32 | cal_fault |
| calibration longer than 5 ms | 32 | cal_fault |

The first 150-cycle silence repeats the kick. Reset leaves normal mode at code 32.

## Characteristics

CHARACTERISTICS

## Supply current

The two OTAs take about 10.9 uA each. The bias block, the VCM follower and the reference branch take the rest. The comparator, the relay ladder and the kick ladder are powered only in calibration. The logic's current is not simulated, because d_cosim carries no supply.
