# VCO tuning leg bent the gain curve

## What failed

With the footer's tuning leg built from one threshold flavour, the frequency did not move by ±10 % on both sides of vctrl = 0.35 V while K_VCO stayed within 0.6 to 0.75 of f per volt. An slvt leg gave −16 % below 0.35 V and only +8 % above it at tt. An lvt leg gave the mirror image, −8 % and +15 %.

## Cause

The leg's conductance is exponential until its threshold and then nearly linear. An slvt device turns on near 0.25 V, so most of its change falls in the lower half of the 0.20 to 0.50 V window. An lvt device turns on near 0.32 V, so most of its change falls in the upper half. The header's light current limit then compresses the top of the range further.

## Fix

The tuning leg is split into two 12-fin devices, one slvt and one lvt, with their gates both on vctrl. The two knees straddle the window's centre, and at tt the band that holds 6.5 GHz moves by −10 % and +12.5 % at K_VCO of about 0.74 of f per volt. A 700-fin header, sized to limit the ring current lightly, also brought the drift at a fixed code and vctrl down to about −0.035 %/K.
