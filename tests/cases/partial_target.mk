# Included after the project's Makefile by tests/test_build.py: a recipe that writes half its
# target and then fails, so that the test can see whether make keeps the half-written file.
$(HALF):
	echo half > $@
	false
