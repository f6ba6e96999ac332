* two plate pairs of known capacitance for the MIM check deck: the layout
* view has 40 fF from TOP to the substrate, which must stay out
.subckt mim_unit_layout TOP BOT
C1 TOP BOT 110f
C2 TOP 0 40f
.ends mim_unit_layout
.subckt mim_unit_model TOP BOT
C1 TOP BOT 100f
.ends mim_unit_model
