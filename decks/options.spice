* idle-stress simulator options, shared by every deck
.option gmin=1e-15 reltol=1e-4
