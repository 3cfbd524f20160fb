* PHOQ behavioural cascade

* The buffer takes the model card ap_buffer, the reference buffer ap_reference
* and each section the card named after it, ap_i1 to ap_q5. The model bench
* writes them from its block runs.
.subckt phoq_model in i q vref
nbuf in buf vref ap_buffer

* reference buffer, the return of every pole capacitor
nreference vref vrefi ap_reference

* I chain, lowest pole first
ni1 buf i1 vrefi ap_i1
ni2 i1 i2 vrefi ap_i2
ni3 i2 i3 vrefi ap_i3
ni4 i3 i4 vrefi ap_i4
ni5 i4 i vrefi ap_i5

* Q chain
nq1 buf q1 vrefi ap_q1
nq2 q1 q2 vrefi ap_q2
nq3 q2 q3 vrefi ap_q3
nq4 q3 q4 vrefi ap_q4
nq5 q4 q vrefi ap_q5
.ends phoq_model

* with the output loads of the application, returned to the system's reference
.subckt phoq_model_loaded in i q vref system
xmodel in i q vref phoq_model
rloadi i system 100k
cloadi i 0 5p
rloadq q system 100k
cloadq q 0 5p
.ends phoq_model_loaded
