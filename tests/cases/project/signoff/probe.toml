# ============================================================================
# probe.toml    benches of the test project
# ============================================================================

include = "signoff/probe.limits.toml"

[[bench]]
name = "probe"
deck = "benches/probe.sp"
post = "python3 post.py"

[[bench]]
name = "probe_post_fails"
deck = "benches/probe.sp"
post = "python3 -c 'raise SystemExit(3)'"
