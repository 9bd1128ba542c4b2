* supplies and references from the bench

* The references come from the bench's own buffers, modelled by their output resistance.
vdd vdd 0 {vdd}
vsg sg_source 0 0.9
rsg sg_source sg 10
vvb vb_source 0 0.6
rvb vb_source vb 10
.param bias_current = 10u
iref iref 0 {bias_current}
