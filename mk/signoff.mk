# Sign-off scripts' own tests: hand-drawn layouts with known DRC/LVS verdicts (tests/cases/signoff).
.PHONY: test-signoff
test-signoff:
	bash tests/cases/signoff/run.sh
