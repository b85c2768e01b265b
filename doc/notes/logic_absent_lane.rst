Training waiting for a lane that never enters HS
================================================

In the ``failed_lanes`` case lane 3 stays in LP-11. The CAL phase advanced only once every lane
that had not failed had finished its trim search, and lane 3 never ran one. Training waited for
the 256-burst time-out, which then failed every lane at once, because none had trained.

The sequencer now counts, for each lane, the training bursts in a row that it sat out while
another lane ran. At ``ABSENT_BURSTS_LIMIT`` (4) it fails that lane with the time-out flag, and
the other lanes go on without it. A lane that enters REQUEST late or aborts one entry misses one
burst and is not failed. After the change ``failed_lanes`` settled in 102 bursts with lanes 1 and
3 failed and lanes 0 and 2 trained and error-free (model, tt, ``ermin_logic_bench --case
failed_lanes`` with the parameters of ``benches/characterise.py --corner tt``).
