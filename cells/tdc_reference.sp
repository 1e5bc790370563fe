* ============================================================================
* tdc_reference.sp    threshold-referenced bias current
* ============================================================================

.subckt tdc_reference VDD VSS RANGE IREF RUN
Xcore VDD VSS RANGE IREF pgate pgate ngate ngate RUN tdc_reference_core
.ends tdc_reference
