Eye sweep cut short by the last burst's bits
============================================

In the first joint run the eye sweep of the training sometimes ended one side early on every lane
at once, at a data code well inside the eye, and the data code then sat up to 0.19 UI from the
model's eye centre (``bursts_in_stop`` and ``lane_skews`` at tt). The harness found the payload of
those bursts clean. The "no transition pair" flags that ``bursts_in_stop`` raised on every lane in
the first run did not return with the model as it now stands, so we cannot show that they had the
same cause.

We first suspected the four trail bytes, since a trail cut short by the closing tap could leave no
constant word to end the payload count. Training bursts with a 16-byte trail gave the same early
stop, so the trail was not the cause. A copy of the harness that printed the aligned words of
lane 0 then showed a failing burst whose first aligned word was 0x0038 followed by zeros. The
relaxed aligner of the eye sweep, which needs only the four sync bits of one phase, had locked on
bits that the model still held from the end of the last burst, and the checker counted no payload
word.

The harness called ``Receiver::byte`` only while a DESER or ``cal`` was on, so the model's fixed
latency of a few bytes was still filled with the last burst's bits when ``ddes_en`` rose in SYNC.
A real DESER turned on in SYNC delivers the HS leader that its samplers see. The harness now calls
the model on every byte period of the lane's clock, from the gate opening, and hands the bytes on
only while the DESER is enabled. The logic was not changed for this fault.
