# Kick run read as stopped early

With 20 kicks one every 5 periods, the kick run stopped the model bench with "transient stopped
before 2.65353e-08 s", although the log printed tran_end = 2.65353e-08 and run_complete. The
deck wrote its stop time with six digits, which rounded it down by more than the one part in a
million that the runner allows against the stop asked for. The 24 kicks one every 6 periods
had rounded within it.

The ring and kick decks now write the stop time with nine digits.
