Stretch run stopped on equal printed times
==========================================

The 10 Gb/s stretch run at tt (``signoff sim signoff/ermin.toml lane --corner tt`` on commit f44c534,
schematic) finished its deck, but ``measure.read_waveforms`` refused ``lane.txt`` because its time
did not increase. At a breakpoint at 58 ns the steps collapsed to well under a femtosecond, and
``wrdata`` printed the time with nine digits, so 13 points read 5.80000000e-08.

The lane decks now set ``numdgt=16`` before ``wrdata``, which prints a double's full precision. The
same deck run again with that setting gave a file that the reader accepts, and the stretch run of
the clean-clone CI run of commit d70d17c carried PRBS7 without error. The reader still refuses a
time that does not increase.
