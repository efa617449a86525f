* A CDL cell whose .ENDS is lost
.SUBCKT test_cdl__inv_1 A VGND VNB VPB VPWR Y
MMIP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
MMIN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
