Margin scan stopped where the lane lost its sync byte
=====================================================

The first run of ``make margin-scan`` at tt stopped after its first round of eleven lane decks with
"no sync byte in the received bits". At −14/32 UI from the trained code the data sampler decided
so many bits wrongly that the sync byte never appeared in the data DESER's bytes. The PRBS compare
raised a plain ``ValueError`` for that, which the scan took as a fault of the bench and not as a
failing run. The resumed scan later found the same at −16/32 and +16/32 UI.

A lane that misses its sync byte at a code has failed there as surely as one with bit errors, since
it delivers no payload at all. The compare now raises ``NoSyncError``, and the scan records such a
run as failing with no error count and no eye opening. Any other fault of the waveform or the deck
still stops the scan. The plot draws such a run as a cross at the payload's length.

The eleven decks had run to their end, so we added ``--resume`` (``MARGIN_OPTIONS=--resume`` in the
make target). It measures again a deck that a stopped scan left in the same folder when the deck's
text is the one the scan would write and its log passes the same checks as a fresh run, and runs
every other deck. The second invocation measured the eleven, ran −13/32 and +15/32, and closed the
scan (``doc/datasheet.rst``, section Margin scan at tt). The tests are in ``tests/test_margin_scan.py``.
