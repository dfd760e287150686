* charge drawn through a 10 mV step on the VBP pin of csl_inv_1, in both input states, and of csl_biascap, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

vdd vdd 0 1.2
vddb vddb 0 1.2

* each cell on a csl_bias of its own, its pin stepped 10 mV below the bias
.subckt fixture vbp vddb
iref vddb vbn 10u
xbias vbn vbp vddb 0 csl_bias
.ends

xbiaslow vbplow vddb fixture
vsteplow vbplow pinlow pwl(0 0 1n 0 1.1n 10m)
xlow 0 ylow pinlow vdd 0 csl_inv_1

xbiashigh vbphigh vddb fixture
vstephigh vbphigh pinhigh pwl(0 0 1n 0 1.1n 10m)
vhigh ahigh 0 0.6
xhigh ahigh yhigh pinhigh vdd 0 csl_inv_1

xbiascap vbpcap vddb fixture
vstepcap vbpcap pincap pwl(0 0 1n 0 1.1n 10m)
xcap pincap vdd 0 csl_biascap

.option method=gear reltol=1e-5
.control
tran 1p 200n 0 0.2n
foreach case low high cap
  meas tran charge integ i(vstep{$case}) from=0.9n to=200n
  meas tran before find v(pin{$case}) at=0.9n
  meas tran after find v(pin{$case}) at=200n
  let capacitance = abs(charge / (after - before))
  echo "capacitance_{$case}_f = $&capacitance"
end
.endc
.end
