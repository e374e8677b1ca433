.PHONY: block-tables

# doc/block_tables.md is generated here and committed with doc/block_tables.py.
# The ring_core bench reads the drawn ring's extraction, hence the layout.
block-tables: setup netlists layout
	$(PYTHON) doc/block_tables.py --jobs 2
