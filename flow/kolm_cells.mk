# The cells of the library, shared by the project's Makefile and flow/kolm.mk
KOLM_CELLS := kolm__and3_domino_keeper_1 kolm__and3_domino_inner_precharge_1 \
              kolm__and3_domino_footless_1 kolm__and3_static_1
