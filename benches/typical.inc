* Typical replica gm times RS, the reference of every gmr_dev_pct. It comes from
* signoff sim signoff/bias.toml main --corner tt (schematic), and the gmr_typical row keeps it true
.param gmr_typ=3.6488
.csparam gmr_typ={gmr_typ}
