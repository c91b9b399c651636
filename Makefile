# thaw

PYTHON ?= python3
PROFILE ?= missions/example.toml

.PHONY: install run ci-build test signoff signoff-mission clean

install:
	$(PYTHON) -m pip install --quiet -e .

run: install
	$(PYTHON) -m thaw run $(PROFILE)

ci-build: install
	$(PYTHON) -m thaw run $(PROFILE) --ci

signoff:
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/thaw.toml

# every mission point of make run's build
signoff-mission:
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run signoff/mission.toml

test: ci-build
	$(PYTHON) -m pytest -q
	$(MAKE) signoff

clean:
	rm -rf build
