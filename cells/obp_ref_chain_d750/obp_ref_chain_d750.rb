load File.expand_path("../obp_ref_chain/obp_ref_chain.rb", __dir__)
