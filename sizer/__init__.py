"""Sizing tool for the RSP-14T bitcell and its StrongARM comparator."""
