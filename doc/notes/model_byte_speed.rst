The model's byte call was too slow for the drift run
=====================================================

The model bench's 10 ms drift run sends about 65 Mbit over four lanes, and the logic bench found
that ``Receiver::byte`` cost about 35 µs a lane-byte there, 80 to 93% of the run. Each of the 16
decisions of a lane-byte summed the pulse response tap by tap over every bit still within its
reach. At tt the pulse keeps 276 UI of tail above 10⁻⁴ of its peak, so a decision took about 280
interpolated taps, and the four sampling instants of a lane were worked out again through the code
tables for every bit.

The tail cannot be cut short. Its taps are small but all positive, and in the pulse of
``tests/cases/model_parameters_tt.txt`` the taps beyond 64 UI still add up to 4.8 mV at the sampler
input when those bits are all ones, so a shorter pulse would move the eye with the running
disparity of the data.

We now table the sums instead. Every bit shares one fraction of a sample, so the input needs the
pulse at one of the 32 sample phases of a UI and at the next sample. For each phase and each group
of eight UI of the pulse, the receiver keeps the sum of the group's taps for all 256 patterns of
eight bits, and a decision takes one lookup a group, 35 at tt. The sampling instants are kept per
lane until its codes, its phase skews or the conditions change. The resolve-time logarithm became
one overdrive limit worked out once.

.. list-table::
   :header-rows: 1

   * - Option
     - Result
   * - groups of eight bits, 4.6 MB of tables
     - kept
   * - groups of four, five or six bits, down to 0.6 MB of tables
     - no faster, within the spread of the shared machine
   * - four running sums in turn, so the lookups need not wait on one chain of additions
     - no faster, so the lookups wait on memory rather than on the additions

Only the order of the additions changed, so the same seed gives the same bytes. The drift harness
at tt, built with ``benches/logic/build.py`` and run for 1 ms with
``ermin_logic_bench --drift --parameters tests/cases/model_parameters_tt.txt --duration-ms 1
--start-vdd 0.7 --start-temperature -20``, took 5.7 CPU s for 1.0 million lane-bytes, of which
``perf`` put 70% in the model, or about 4 µs a lane-byte. About 60% of the model's share is the table
lookups and the rest the seeded normal draws of jitter and noise, which we kept so that the
random streams stay as they were. ``make -C model test`` prints the cost on a fixed count of
100,000 lane-bytes as ``byte_cpu_us_per_lane_byte``, 3.6 to 4.4 µs on the shared machine.
