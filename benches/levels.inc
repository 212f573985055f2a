* input level and bench loads
.param vin_dc=0.32
.param vin_pp=0.2
.param rsource=50
.param cload=2p
.param ibench=10u
