"""Layout primitives, cells and hand analysis of the gasketpad ESD input pad."""
