* Stand-in for the kit's cornerHBT.lib, with round numbers and broken sections

.LIB hbt_typ
.param vbic_cje = 1.0
.param vbic_re = 1.0
.param vbic_rcx = 1.0
.include card.lib
.ENDL hbt_typ

.LIB hbt_wcs
.param vbic_cje = 1.17
.param vbic_re = 1.27
.param vbic_rcx = 1.21
.include card.lib
.ENDL hbt_wcs

.LIB hbt_wcs_mismatch
.param vbic_re = 1.27
.include card_mismatch.lib
.ENDL hbt_wcs_mismatch

.LIB hbt_no_vbic_re
.param vbic_cje = 1.0
.include card.lib
.ENDL hbt_no_vbic_re

.LIB hbt_lost_card
.param vbic_re = 1.0
.include card_lost.lib
.ENDL hbt_lost_card

.LIB hbt_no_xre
.param vbic_re = 1.0
.include card_no_xre.lib
.ENDL hbt_no_xre

.LIB hbt_unknown_name
.param vbic_re = 1.0
.include card_unknown_name.lib
.ENDL hbt_unknown_name

.LIB hbt_function
.param vbic_re = 1.0
.include card_function.lib
.ENDL hbt_function

.LIB hbt_cut_short
.param vbic_re = 1.0
.include card_cut_short.lib
.ENDL hbt_cut_short

.LIB hbt_other_device
.param vbic_re = 1.0
.include card_other_device.lib
.ENDL hbt_other_device
