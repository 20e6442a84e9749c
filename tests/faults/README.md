Patches that plant deliberate test bugs in a copy of the project, one for each fault entry of the sign-off configuration. None is written yet; the four faults are listed in signoff/pending.
