CONFIG := signoff/lna.toml
BENCHES := ac sp noise iip3 power tran loop op

.PHONY: results test pytest signoff

# every bench at tt, then its rows
results:
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	  cat build/signoff/lna.sim.$$bench/spec/table.md; echo; \
	done

# what CI runs
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)
