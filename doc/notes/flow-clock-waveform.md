# Encoder flow lost STOP's high phase after global route

## 1. Failure

The first routed run of the encoder's flow (flow/run.py, sky130hd, slow and fast corners) reported positive setup slack, but its final SDC had the clock `stop` high for 50 ns of its 100 ns period. The q inputs, launched on STOP's rising edge and captured on its falling edge, were timed against 50 ns instead of the 5 ns minimum STOP high time.

## 2. Cause

The stock global-route step writes a reference SDC with the clock defined again from its period alone, and every later step reads that file, so the waveform {0 5} of flow/tdc_encoder.sdc was dropped.

## 3. Fix

flow/global_route_post.tcl reads the encoder's SDC again after global route and sets the clock propagated, before the step saves its SDC. The final SDC keeps waveform {0 5} and the 5 percent derate.
