CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test main clean

# no circuit is built yet, so there is nothing to netlist or compile
all:
	@mkdir -p build

test: all
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

main: all
	signoff sim signoff/jactap.toml chip --corner tt

clean:
	rm -rf build spec
