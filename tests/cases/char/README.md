The results under typ_1p20V_25C/ were written by `python -m stave.char` (`make char`) for stave_inv_1 and stave_aoi21_1 and copied here unchanged, without the decks and logs. The tests of the tables, the Liberty writer and the cross-check read them as real results.
