* FinFET junctions

* Source and drain of one fin: the 7 nm drawn fin width by half the 54 nm contacted gate pitch.
* The kit's model cards leave the junction section empty, so the model's default CJS and CJSWS
* apply (0.09 aF of area and 34 aF of sidewall a side at zero bias). The symbols and the
* benches multiply these by nfin.
.param fin_width=7n sd_length=27n
.param fin_junction_area={fin_width*sd_length}
.param fin_junction_perimeter={2*(fin_width+sd_length)}
