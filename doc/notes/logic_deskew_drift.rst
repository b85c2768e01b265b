Deskew codes drifting to an end of their range
==============================================

In a behavioural testbench of four lanes with lane skews of 0, +18, −25 and +30 ps, the deskew
codes of all lanes walked down together during tracking while E1 and E2 walked up, until the lane
that needed the lowest deskew reached code 0.

The deskew loop compared each lane's votes with the mean of the trained lanes. The mean was taken
by shifts, which round toward minus infinity, so every lane's deviation came out slightly late on
average and every deskew code stepped down. We now accumulate count × own votes − sum of votes,
which adds up to exactly zero over the lanes and needs no division.

That removed the bias but not the drift, because a move of every deskew and an opposite move of
E1 and E2 cancel, and nothing in the votes holds their sum. The loops then wander together until
one lane reaches an end. After each update the sequencer now shifts every lane in the loop by one
deskew code back toward the middle whenever the mean deskew has left code 32 by one code. The common
part then stays in E1 and E2, where the end guard handles it.
