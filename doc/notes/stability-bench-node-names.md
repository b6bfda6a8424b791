# A stability bench that measured the wrong circuit

The first stability deck reported 34 degrees for OTA2 in unity feedback and could not measure its amplify margin, because the operating point latched. In the deck's stage-2 network the bank's plates were named `fp` and `fn`, the same names as the OTA's fold nodes, so in amplify each fold node was tied to the output through a switch and in unity feedback 1.5 pF hung on each fold node.

Fix: the plates are named `cfp` and `cdp`. OTA2's unity-feedback margin went from 34 to 86 degrees at tt, and the output capacitors that had been added to prop it up were removed.

Figures: the `stability` bench at tt, run while designing, before and after the rename.
