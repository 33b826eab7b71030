//! Layout rule tables, one per kit, keyed by the foundry's rule IDs (owned by the layout generator work).
