# Inverter second stage set the duty cycle under mismatch

## What failed
The version after the PMOS pair used current sinks to take the pair's mean current, load resistors returned to a replica of the second stage inverter, and two inverters with a cross-coupled pair behind them. Its duty cycle at code 16 was 50.07, 50.10 and 50.16 % at tt, ss_hot and ff_cold, but under the kit's mismatch models at tt eight seeds gave 49.9, 50.7, 52.8, 47.8, 49.3, 56.3, 49.4 and 48.3 % (a sigma of about 2.6 %).

## Cause
Runs with mismatch on one group of devices at a time (six seeds each) gave sigmas of 1.5 % for the sinks and their reference, 1.0 % for the inverters and replica, 0.8 % for the cross-coupled pair and 0.7 % for the input pair. The first stage swings only about 0.27 V a side at 1.6 GHz, so a few millivolts of sink current error or inverter trip point move each edge by several picoseconds. The sinks carry the full branch current at a transconductance close to the pair's, so their threshold mismatch counts almost as much as the pair's.

## Fix
The sinks, replica and inverters were replaced by two mirror-load stages of opposite sense with resistor loads ahead of them and a self-biased reference that holds the load common mode near 0.6 V at every corner.

## Run
Buffer bench without its trim sweep (`build/buffer/scratch/quick.sp`) at tt with mismatch, seeds 1 to 8, and the group runs of `build/buffer/groups.py`.
