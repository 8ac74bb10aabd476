# Model delay on short runs

The model's register delay returned a longer array than its input when the delay exceeded the run length, so a two-cycle run failed inside NumPy instead of giving its two outputs. A word-check test found it. The delay now fills a zero array of the input's length, which is what a cleared register chain shows.
