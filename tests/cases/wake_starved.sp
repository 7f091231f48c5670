* wake_starved: the wake bench on a deliberately starved bias. The bench reference is cut
* (iref_set = 0), so the bias never reaches its operating point; the wake bench must refuse the
* run and print no t_wake_ns. Run by tests/test_benches.py through the sign-off tool at tt.
.include ip/jeldix.sp
.include benches/wake_body.inc
.param iref_set=0
.end
