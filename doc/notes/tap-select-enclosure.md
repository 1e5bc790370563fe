# Select enclosure at the ends of the tap rails

## 1. Rule

The kit's periphery rules nsd.5a and psd.5a: nsdm and psdm enclose
diffusion and tap by at least 0.125 um. A tap rail whose select box stops
flush with the tap at the rail's two ends breaks both rules there, two
markers a rail.

## 2. Cause and fix

The drawn blocks run each tap strip the whole length of its supply rail:
the line's VSS and VDD rails, the line bias's two supply rails and the tap
of the VBNL input pair's well, and the mirror's three VSS rails and its VDD
rail. A select box of the tap's own length encloses it only above and
below. All of these strips are drawn by one method, `tap_strip` in
layout/painter.py, which draws the select IMPLANT (0.125 um) past the tap
on all four sides. With that, nsdm and psdm do not overlap, each keeps its
0.38 um space and width, and the n-well still encloses the n-taps. The
cells' outlines do not change, and signoff's extraction of both blocks
gives the same netlists as with select boxes of the tap's length (`signoff
run ... --only pex`, compared file by file), so no simulated figure moves.

## 3. What checks it

signoff's drc runs the kit's KLayout deck (sky130A_mr.drc) and Magic's
deck. Neither carries this enclosure, so `signoff run` passes a rail whose
select stops at the tap end, and no check in CI sees this rule. The layouts
of the commit that holds this note were checked outside the repository with
a scratch KLayout script (diffusion and tap inside each select, enclosed
check of 0.125 um; select to select space and width of 0.38 um; nsdm over
psdm): no marker in tdc_line or tdc_mirror. On select boxes of the tap's
own length the same script gives ten enclosure markers in tdc_line and
eight in tdc_mirror, two at the ends of each rail.
