# One unlocked run voided every model row

At ss, the cold starts at N = 12.0 never locked, and the model bench stopped with a non-zero
exit. signoff then judged none of the bench's rows, so the bandwidth and peaking rows read as not
measured, and so did the bandwidth of the planted fine-capacitor fault, which the bench had
computed.

A run that does not lock is a result of the design, not a failed simulation. The bench now
leaves coldstart_us or relock_us out when any of its runs never locked, which fails that row
alone, and prints the number of such runs beside it. A simulation that fails still stops the
bench.
