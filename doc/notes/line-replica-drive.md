# Sampler replica ramps differ when driven by a sharp edge

## 1. Failure

An element driven straight from a 50 ps edge does not make the same ramps as an element inside the line. In a scratch line run at ff_070C_1v90 (`signoff sim`, schematic, 10 uA bench bias) element 0, driven by a sharp edge, crossed at 0.598 V with slopes of +24.1 and -11.1 mV/ps, while elements 1 and 2 crossed at 0.561 V with +27.7 and -14.3 mV/ps. A sampler offset taken on such ramps would be taken at the wrong common mode and slope.

## 2. Fix

In the linearity bench every replica flip-flop samples an element that is driven by its own pre-element (with a precharged sampler on its nodes, as element 0 in the line) and loaded by a next element.
