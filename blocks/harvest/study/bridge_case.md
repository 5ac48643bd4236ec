# Cross-coupled bridge: does it discharge the store?

The review case says that a cross-coupled MOS bridge conducts both ways, so once the store is near 0.6 V it hands charge back to the source whenever the sine is below the store. With strong switches the store would then sit near the rectified mean (0.637 V or less), touching 0.6 V only at ripple peaks. `bridge_case.sp` is a study deck that puts this to one simulation. It is not a product cell.

## The deck

The deck holds two copies of the same bridge, each with its own source and store, side by side.

- The bridge is two `sky130_fd_pr__pfet_01v8_lvt` (W 8 um, L 0.35 um) from the inputs to the output and two `sky130_fd_pr__nfet_01v8_lvt` (W 4 um, L 0.15 um) from the inputs to ground, each gate on the opposite input. The PMOS wells sit on the bridge output. These sizes are a first guess, not the design.
- The source is a floating ideal sine, 1 V peak at 100 kHz, between one input and a 10 kOhm resistor into the other input. Nothing else references it to ground, so the bridge's NMOS set the inputs' level, as with a real transducer.
- The store is an ideal 1 nF capacitor starting at 0 V (`ic=0` and `uic`), with no load. A 0 V source in series measures its current.
- The second copy adds one diode-connected `pfet_01v8_lvt` (W 8 um, L 0.35 um) between the bridge output and its store, with its well on the store.

The transient runs 0.5 ms with a 50 ns step and gear integration. For each copy the deck prints the first time the store reaches 0.6 V, the lowest store voltage after that, the store's minimum, maximum and mean over the last 100 us, and the charge that flows into and back out of the store over those 100 us. For the blocked copy it also prints the largest forward drop across the blocking device in that window. Where the store never reaches 0.6 V, the first two figures print as -1 rather than failing.

## How we ran it

We ran it at tt and 27 C with ngspice-45, in a scratch folder. From the project root the
commands are these.

```
mkdir -p build/bridge_case
cp $PDK_ROOT/sky130A/libs.tech/combined/spinit build/bridge_case/.spiceinit
cd build/bridge_case
ngspice -b ../../blocks/harvest/study/bridge_case.sp > bridge_case.log
```

After the deck took the kit from `$PDK_ROOT`, we ran these commands again as written, with
the two size variants below, and every figure in the tables came out the same.

## Results

| figure | plain bridge | with blocking device |
| --- | --- | --- |
| first at 0.6 V (us) | 43.1 | 108.5 |
| lowest after first 0.6 V (V) | 0.602 | 0.600 |
| minimum, last 100 us (V) | 0.742 | 0.749 |
| maximum, last 100 us (V) | 0.770 | 0.766 |
| mean, last 100 us (V) | 0.756 | 0.758 |
| charge into the store, last 100 us (nC) | 0.568 | 0.0163 |
| charge back out of the store, last 100 us (nC) | 0.568 | 0.0001 |
| largest forward drop of the blocking device (V) | | 0.237 |

At these sizes the plain bridge does hand charge back. With no load the net charge has to be zero once the store settles, but the plain store trades about 0.57 nC each way every 100 us, while the blocked store sees almost none. Still, the plain store settles well above the rectified mean and never falls back below 0.6 V after first reaching it. So at the first-guess sizes the case's failure doesn't happen here.

The case turns on the switch strength, so we also ran the same deck with all four bridge devices multiplied. In the same folder we ran `sed '/^x\(pull\|sink\)_/s/$/ m=16/' ../../blocks/harvest/study/bridge_case.sp > bridge_case_m16.sp` and then `ngspice -b bridge_case_m16.sp > bridge_case_m16.log`, and did the same with `m=4`. The plain copy gave these figures.

| plain bridge | m=1 | m=4 | m=16 |
| --- | --- | --- | --- |
| first at 0.6 V (us) | 43.1 | 33.7 | 32.4 |
| lowest after first 0.6 V (V) | 0.602 | 0.590 | 0.584 |
| minimum, last 100 us (V) | 0.742 | 0.665 | 0.601 |
| mean, last 100 us (V) | 0.756 | 0.690 | 0.634 |
| charge back out of the store, last 100 us (nC) | 0.568 | 0.942 | 1.285 |

The stronger the switches, the more charge comes back and the closer the store settles to the rectified mean. At m=16 it sits just under 0.637 V with its minimum right at 0.6 V. At m=4 and m=16 the store touches 0.6 V and then drops back below it on its way up. So a check that passes on the first touch of 0.6 V would pass a rail that later dips below it. The blocked copy hardly changes with m (mean 0.761 V and 0.762 V, first at 0.6 V after 97.6 us and 92.9 us).

## What it means

The mechanism the reviewer describes is real. The bridge passes current back from the store every cycle, and with strong enough switches the store settles near the rectified mean as predicted. The rail only dips below 0.6 V in these runs with the bridge at 4 to 16 times our first guess, and even at m=16 the settled minimum stays at 0.6 V. We did not see the 0.577 V level from a late change-over. The suggested pass rule, the rail's minimum at or above 0.6 V from OTA enable to the end, would catch the dips we saw at m=4 and m=16 where a first-touch rule does not.

The blocking device stops the backflow almost completely. It costs the forward drop in the table, and the store takes more than twice as long to reach 0.6 V. With no load the blocked store is still creeping up at 0.5 ms, so its mean over the last 100 us is not a settled level. We expect the drop, and with it the loss of level, to grow under the OTA's load, but we have not run that.

## Limits

This is one corner (tt, 27 C), one deck and its two size variants, with ideal bench elements and no layout. The store has no load, and the start-up circuit and the OTA are absent. The bridge and blocking device sizes are a first guess, not the design.
