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

# pytest runs beside signoff, whose arcs check keeps only four ngspice sessions busy; its log follows signoff's
test: ci-build
	@mkdir -p build
	@echo "signoff/pending:"
	@cat signoff/pending
	@$(PYTHON) -m pytest -q > build/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/thaw.toml; signed=$$?; \
	wait $$tests; tested=$$?; \
	echo "pytest, run beside signoff:"; cat build/pytest.log; \
	echo "make test: pytest exit $$tested, signoff exit $$signed"; \
	test $$tested -eq 0 -a $$signed -eq 0

clean:
	rm -rf build
