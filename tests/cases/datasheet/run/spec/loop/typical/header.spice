* typical
