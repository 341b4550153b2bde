# The cells of the library, shared by the project's Makefile and flow/kolm.mk
KOLM_CELLS := kolm__and3_domino_keeper_1 kolm__and3_domino_inner_precharge_1 \
              kolm__and3_domino_footless_1 kolm__and3_static_1 kolm__domino_pclk_1

# The heaviest earlier-stage X net, wire and pins in fF, that a precharge
# clock cell's replica stands for (its schematic's load on R)
KOLM_PCLK_LOAD_FF := 14
