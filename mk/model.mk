#==============================================================================
# model.mk    Model bench figure tests
#==============================================================================

.PHONY: model-test

TESTS += model-test

model-test:
	tclsh tests/modelfig.test
