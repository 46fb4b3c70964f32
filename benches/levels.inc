* top-plate reference, set from the hold common-mode window at all five corners
.param vcmi_level=0.495
