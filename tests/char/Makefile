# Characteriser tests

.PHONY: all
all:
	bash run.sh
