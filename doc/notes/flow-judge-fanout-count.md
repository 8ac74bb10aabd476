# Judge crash on the fanout count

The corner judge first counted the design-rule violators with sta::max_slew_violation_count and its capacitance and fanout twins. In this OpenROAD build, sta::max_fanout_violation_count stopped the session with signal 11 inside sta::CheckFanouts::check, after the slack had been read. The judge now takes report_check_types with -violators for each limit and counts the lines that end in (VIOLATED). run.sh fails the bench on any non-zero exit of the judge, so the crash could not pass as a zero.
