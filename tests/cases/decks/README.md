# Characterisation decks

These four decks are written by the unit test `CharacteriseDecks.TextEqualsTheCommittedDecks` for a made-up three-input nand (`nokit__nand3_1`), with the checkout's folder replaced by `{root}`. The test fails when the deck code writes a single byte differently. To change a deck on purpose, run the test with `IDLE_STRESS_WRITE_DECKS=1` and commit the rewritten files with the change.
