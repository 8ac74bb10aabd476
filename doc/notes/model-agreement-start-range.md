# Model's first error out of reach of its start phase

The model's run of the transistor leg's step must start from the leg's first tracked error. On the
tt plant, the start phase alone gave first errors from -0.061 to +0.939 period only, because the
divider starts on the first clk4 edge after the release and the first error jumps back by a period
where that edge passes the release. A leg that started at -0.042 period was therefore out of
reach, and the model started at +0.958 instead. The plant releases restart on the reference edge
itself, without the logic's output delay. Its range sits lower than the transistor's, where
the preset run at tt showed a first error 0.095 period above the release wait.

The plant now has a release delay (Parameters.release_delay_s). The agreement run probes 16 start
phases, finds the range, delays the release so that the leg's first error lies in its middle, and
then picks the start phase. The delay may come out negative. The run after the start depends on
the first error alone. A model start more than 0.01 period from the leg's fails the run.
